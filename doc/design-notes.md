<!-- ------------------------------------------------------------------------------------------
     design-notes.md   design failures met, with cause and fix
     ------------------------------------------------------------------------------------------ -->

# tolringclock design notes

Each note records a failure met while building the design, its cause and the fix that was kept.

## 1. Loop filter and model

| Failure | Cause | Fix |
|---|---|---|
| Track gear with kp_num 24 and ki_num 32 peaked 1.70 dB at 1.5 MHz in the model. | The integral zero sat too close to the crossover for one cycle of latency plus the synchroniser's. | ki_num 24, which gives 1.30 dB at 1.48 MHz for a fine LSB of 125 kHz. |
| Gain sets 20/16 and 32/12 never locked at some lock-code positions in the model. | The lock point on a TDC boundary makes the code toggle by the proportional step every cycle, which exceeded 100 ppm per cycle there. | 24/24 locked in all 300 runs of the model's spread (fine LSB 90 to 170 kHz, TDC step errors of 0.4 LSB, random start phase). |
| Lock time judged against the nominal TDC boundary missed lock when step errors moved the boundary. | The measurement assumed ideal steps. | The model judges the phase against the real boundary of the run. |
| A zero proportional term at an error of one half step was tried in the model. | It let the phase wander further between corrections. | Rejected: the limit cycle grew to 137 to 168 ppm. |
