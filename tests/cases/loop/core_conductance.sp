* ----------------------------------------------------------------------------
* core_conductance.sp  ideal stand-in core for the loop bench tests
* ----------------------------------------------------------------------------
* A differential conductance -gn and a capacitance ccore between the pins,
* and fixed tail voltages, all set by the test with .param lines. ccore is
* 0 unless a test sets it.

.param ccore=0

.subckt lcosc TP TN IBIAS VDD VSS
gneg    TP    TN    TP  TN  {-gn}
ccore   TP    TN    {ccore}
rdcp    TP    VSS   1g
rdcn    TN    VSS   1g
vsa     SA    VSS   {vsa}
vsb     SB    VSS   {vsb}
rbias   IBIAS VSS   10k
.ends lcosc
