* ----------------------------------------------------------------------------
* lulvox.sp    Lulvox top level, modulator and output stage
* ----------------------------------------------------------------------------

.subckt lulvox IN VMID CLK RESET_B EN TRIM3 TRIM2 TRIM1 TRIM0 BS OUTP OUTN
+ VDD VDDO VDDD VSS

* ---------------------------------------------------------------- modulator core
XCORE IN VMID CLK RESET_B BS QB INT VDD VSS  lulvox_core

* ---------------------------------------------------------------- run gate
* RUN is EN qualified by RESET_B on VDDD until the sequencer takes its place.
* A reset holds Q low, which alone would leave one bridge diagonal on.
XRUN  RUN EN RESET_B VDDD VSS  sg13g2_and2_1

* ---------------------------------------------------------------- output stage
XNOG  BS QB RUN TRIM3 TRIM2 TRIM1 TRIM0 GPA GNA GPB GNB VDDO VSS  lulvox_nog
XBR   GPA GNA GPB GNB OUTP OUTN VDDO VSS                          lulvox_bridge

* ---------------------------------------------------------------- wire estimates
* Routes outside the drawn core: BS and QB to the latch, EN and RUN
CWBS  BS   VSS 6f
CWQB  QB   VSS 6f
CWEN  EN   VSS 4f
CWRUN RUN  VSS 4f

.ends lulvox
