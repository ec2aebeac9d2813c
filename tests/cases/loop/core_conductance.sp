* ----------------------------------------------------------------------------
* core_conductance.sp  ideal stand-in core for the loop bench tests
* ----------------------------------------------------------------------------
* A differential conductance -gn between the pins and fixed tail voltages,
* both set by the test with .param lines.

.subckt lcosc TP TN IBIAS VDD VSS
gneg    TP    TN    TP  TN  {-gn}
rdcp    TP    VSS   1g
rdcn    TN    VSS   1g
vsa     SA    VSS   {vsa}
vsb     SB    VSS   {vsb}
rbias   IBIAS VSS   10k
.ends lcosc
