* ---------------------------------------------------------------------------------------------
* .spiceinit   kit start-up settings for every ngspice of the project
* ---------------------------------------------------------------------------------------------
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
