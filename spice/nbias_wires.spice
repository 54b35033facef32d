* Nbias wire loads

* Estimate each net from its planned route at about 0.1 fF/um of metal 1 or 2.
* These stay out of the leaf netlists, so LVS never sees them.
.subckt nbias_wires VSS VNEG ph1 ph2 cmp_clk go vfb vzero bias_en pump_en clamp_on hold
cvneg VNEG VSS 60f
cph1 ph1 VSS 15f
cph2 ph2 VSS 15f
ccmp_clk cmp_clk VSS 10f
cgo go VSS 15f
cvfb vfb VSS 5f
cvzero vzero VSS 5f
cbias_en bias_en VSS 25f
cpump_en pump_en VSS 15f
cclamp_on clamp_on VSS 15f
chold hold VSS 15f
.ends nbias_wires
