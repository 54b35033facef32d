* Nbias pump deep n-well diodes

* Add the junctions of the output switches' deep n-well, which Magic's extraction leaves out.
* It returns only 8.8 fF from VNEG to VDD for the p-well over the deep n-well, with no
* junction current, so the extracted pump and these diodes overlap by that capacitance.
* Areas in um2 and perimeters in um come from layout/nbias_pump.tcl: a 10.82 x 9.19 um deep
* n-well, its isolated p-well inside the 1.03 um nwell ring, and the ring's outer edge 0.4 um
* beyond the deep n-well.
*
* Use the kit's pw2dn and ps2dn model parameters with no series resistance. The kit's cards
* set rs = 900e-12 ohm and offer no rs_int to clear it, and with that ngspice gives a garbage
* junction current: 3.4 uA from VDD into VNEG at tt with the pw2dn reverse-biased by 2.8 V,
* which held VNEG below its threshold with the pump stopped. The capacitance, saturation
* current, breakdown and temperature terms, and the corner switches, are the kit's.
.subckt nbias_pump_wells VDD VSS VNEG
dpw2dn VNEG VDD nbias_pw2dn area=62.46 pj=31.78
dps2dn VSS VDD nbias_ps2dn area=99.44 pj=43.22

.model nbias_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30 gap1=0.000473 gap2=1110 xoi=10000 xom=10000

.model nbias_ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106
+ eg=1.17 xti=1.0 tref=30 gap1=0.000473 gap2=1110 xoi=10000 xom=10000
.ends nbias_pump_wells
