.subckt gmc_filter vdd vss inp inn outp outn vcm iref vtune en test osc_out
xcore vdd vss inp inn outp outn vcm iref vtune en test osc_out ap an outp outn ap an gmc_core
.ends gmc_filter
