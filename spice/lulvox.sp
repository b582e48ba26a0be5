* ----------------------------------------------------------------------------
* lulvox.sp    Lulvox top level, modulator and output stage
* ----------------------------------------------------------------------------

.subckt lulvox IN VMID CLK RESET_B EN TRIM3 TRIM2 TRIM1 TRIM0 BS OUTP OUTN
+ VDD VDDO VDDD VSS

* ---------------------------------------------------------------- modulator core
XREP  VMID VDD VSS                      lulvox_replica
XINT  IN DAC VMID INT VDD VSS           lulvox_integrator
XCMP  INT CLK RESET_B BS QB VDD VSS     lulvox_comparator
XDAC  BS DAC VDD VSS                    lulvox_dac

* ---------------------------------------------------------------- output stage
* RUN is EN directly until the sequencer on VDDD is placed, so VDDD has no
* load in this netlist.
XNOG  BS QB EN TRIM3 TRIM2 TRIM1 TRIM0 GPA GNA GPB GNB VDDO VSS  lulvox_nog
XBR   GPA GNA GPB GNB OUTP OUTN VDDO VSS                         lulvox_bridge

* ---------------------------------------------------------------- wire estimates
* Routing between blocks: BS runs to the DAC and the latch, QB to the latch
CWBS  BS   VSS 10f
CWQB  QB   VSS 8f
CWDAC DAC  VSS 4f
CWINT INT  VSS 3f
CWEN  EN   VSS 4f

.ends lulvox
