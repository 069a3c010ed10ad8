* ---------------------------------------------------------------------------------------------
* rtwo_ring.spice   twelve segments on a crossed pair of lines
* ---------------------------------------------------------------------------------------------

.subckt rtwo_ring TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14
+ TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 VDD VSS VBP C0 C1 C2 C3 C4 F0 F1 F2 F3 F4
+ F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29
+ F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53
+ F54 F55 F56 F57 F58 F59

* line geometry
* Each line is met5, 3 um wide and 80 um from the other, 1.05 mm a segment (model/rotary.py,
* line_section). The pair inductance of the rotary VCO thesis (equation 3.14) gives 863 pH a line in
* the odd mode, and the kit's area and edge capacitance with the doubled coupling give 150 fF, so Z0
* is 75.9 ohm unloaded. At 2.4 GHz that strip has 13.5 ohm of series resistance a segment (Q 0.97),
* where line_q sets 1.1 to 1.3 ohm, so the Q of the corners has no geometry behind it yet.
.param lseg  = 863p
.param cline = 150f
.param rseg  = {6.2831853*2.4e9*lseg/line_q}

* segments
* Segment j drives TAP j on line A and TAP j+12 on line B, and senses the taps one segment
* upstream.
XS0   TAP0  TAP12 TAP23 TAP11 VDD VSS VBP C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 rtwo_seg
XS1   TAP1  TAP13 TAP0  TAP12 VDD VSS VBP C0 C1 C2 C3 C4 F5 F6 F7 F8 F9 rtwo_seg
XS2   TAP2  TAP14 TAP1  TAP13 VDD VSS VBP C0 C1 C2 C3 C4 F10 F11 F12 F13 F14 rtwo_seg
XS3   TAP3  TAP15 TAP2  TAP14 VDD VSS VBP C0 C1 C2 C3 C4 F15 F16 F17 F18 F19 rtwo_seg
XS4   TAP4  TAP16 TAP3  TAP15 VDD VSS VBP C0 C1 C2 C3 C4 F20 F21 F22 F23 F24 rtwo_seg
XS5   TAP5  TAP17 TAP4  TAP16 VDD VSS VBP C0 C1 C2 C3 C4 F25 F26 F27 F28 F29 rtwo_seg
XS6   TAP6  TAP18 TAP5  TAP17 VDD VSS VBP C0 C1 C2 C3 C4 F30 F31 F32 F33 F34 rtwo_seg
XS7   TAP7  TAP19 TAP6  TAP18 VDD VSS VBP C0 C1 C2 C3 C4 F35 F36 F37 F38 F39 rtwo_seg
XS8   TAP8  TAP20 TAP7  TAP19 VDD VSS VBP C0 C1 C2 C3 C4 F40 F41 F42 F43 F44 rtwo_seg
XS9   TAP9  TAP21 TAP8  TAP20 VDD VSS VBP C0 C1 C2 C3 C4 F45 F46 F47 F48 F49 rtwo_seg
XS10  TAP10 TAP22 TAP9  TAP21 VDD VSS VBP C0 C1 C2 C3 C4 F50 F51 F52 F53 F54 rtwo_seg
XS11  TAP11 TAP23 TAP10 TAP22 VDD VSS VBP C0 C1 C2 C3 C4 F55 F56 F57 F58 F59 rtwo_seg

* line sections
* One pi section a segment: lseg in series with its loss at line_q, half of the section's own
* capacitance at each end. Line A runs TAP0 to TAP11 and line B TAP12 to TAP23; the sections
* TAP11 to TAP12 and TAP23 to TAP0 are the crossover.
L0   TAP0  N0   {lseg}
R0   N0    TAP1  {rseg}
C0a  TAP0  VSS   {cline/2*line_c}
C0b  TAP1  VSS   {cline/2*line_c}
L1   TAP1  N1   {lseg}
R1   N1    TAP2  {rseg}
C1a  TAP1  VSS   {cline/2*line_c}
C1b  TAP2  VSS   {cline/2*line_c}
L2   TAP2  N2   {lseg}
R2   N2    TAP3  {rseg}
C2a  TAP2  VSS   {cline/2*line_c}
C2b  TAP3  VSS   {cline/2*line_c}
L3   TAP3  N3   {lseg}
R3   N3    TAP4  {rseg}
C3a  TAP3  VSS   {cline/2*line_c}
C3b  TAP4  VSS   {cline/2*line_c}
L4   TAP4  N4   {lseg}
R4   N4    TAP5  {rseg}
C4a  TAP4  VSS   {cline/2*line_c}
C4b  TAP5  VSS   {cline/2*line_c}
L5   TAP5  N5   {lseg}
R5   N5    TAP6  {rseg}
C5a  TAP5  VSS   {cline/2*line_c}
C5b  TAP6  VSS   {cline/2*line_c}
L6   TAP6  N6   {lseg}
R6   N6    TAP7  {rseg}
C6a  TAP6  VSS   {cline/2*line_c}
C6b  TAP7  VSS   {cline/2*line_c}
L7   TAP7  N7   {lseg}
R7   N7    TAP8  {rseg}
C7a  TAP7  VSS   {cline/2*line_c}
C7b  TAP8  VSS   {cline/2*line_c}
L8   TAP8  N8   {lseg}
R8   N8    TAP9  {rseg}
C8a  TAP8  VSS   {cline/2*line_c}
C8b  TAP9  VSS   {cline/2*line_c}
L9   TAP9  N9   {lseg}
R9   N9    TAP10 {rseg}
C9a  TAP9  VSS   {cline/2*line_c}
C9b  TAP10 VSS   {cline/2*line_c}
L10  TAP10 N10  {lseg}
R10  N10   TAP11 {rseg}
C10a TAP10 VSS   {cline/2*line_c}
C10b TAP11 VSS   {cline/2*line_c}
L11  TAP11 N11  {lseg}
R11  N11   TAP12 {rseg}
C11a TAP11 VSS   {cline/2*line_c}
C11b TAP12 VSS   {cline/2*line_c}
L12  TAP12 N12  {lseg}
R12  N12   TAP13 {rseg}
C12a TAP12 VSS   {cline/2*line_c}
C12b TAP13 VSS   {cline/2*line_c}
L13  TAP13 N13  {lseg}
R13  N13   TAP14 {rseg}
C13a TAP13 VSS   {cline/2*line_c}
C13b TAP14 VSS   {cline/2*line_c}
L14  TAP14 N14  {lseg}
R14  N14   TAP15 {rseg}
C14a TAP14 VSS   {cline/2*line_c}
C14b TAP15 VSS   {cline/2*line_c}
L15  TAP15 N15  {lseg}
R15  N15   TAP16 {rseg}
C15a TAP15 VSS   {cline/2*line_c}
C15b TAP16 VSS   {cline/2*line_c}
L16  TAP16 N16  {lseg}
R16  N16   TAP17 {rseg}
C16a TAP16 VSS   {cline/2*line_c}
C16b TAP17 VSS   {cline/2*line_c}
L17  TAP17 N17  {lseg}
R17  N17   TAP18 {rseg}
C17a TAP17 VSS   {cline/2*line_c}
C17b TAP18 VSS   {cline/2*line_c}
L18  TAP18 N18  {lseg}
R18  N18   TAP19 {rseg}
C18a TAP18 VSS   {cline/2*line_c}
C18b TAP19 VSS   {cline/2*line_c}
L19  TAP19 N19  {lseg}
R19  N19   TAP20 {rseg}
C19a TAP19 VSS   {cline/2*line_c}
C19b TAP20 VSS   {cline/2*line_c}
L20  TAP20 N20  {lseg}
R20  N20   TAP21 {rseg}
C20a TAP20 VSS   {cline/2*line_c}
C20b TAP21 VSS   {cline/2*line_c}
L21  TAP21 N21  {lseg}
R21  N21   TAP22 {rseg}
C21a TAP21 VSS   {cline/2*line_c}
C21b TAP22 VSS   {cline/2*line_c}
L22  TAP22 N22  {lseg}
R22  N22   TAP23 {rseg}
C22a TAP22 VSS   {cline/2*line_c}
C22b TAP23 VSS   {cline/2*line_c}
L23  TAP23 N23  {lseg}
R23  N23   TAP0  {rseg}
C23a TAP23 VSS   {cline/2*line_c}
C23b TAP0  VSS   {cline/2*line_c}

.ends rtwo_ring
