* ----------------------------------------------------------------------------
* lulvox_core.sp    Modulator core, the drawn cell
* ----------------------------------------------------------------------------

.subckt lulvox_core IN VMID CLK RESET_B RUN FBP FB BS QB INT VDD VDDO VSS

XREP  VMID BAL RUN FBP FB VDD VDDO VSS  lulvox_replica
XINT  IN DAC VMID BAL INT VDD VSS      lulvox_integrator
XCMP  INT CLK RESET_B BS QB VDD VSS    lulvox_comparator
XDAC  BS FB RUN DAC VDD VSS            lulvox_dac

.ends lulvox_core
