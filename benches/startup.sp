startup: bias start-up from the zero state, four cases against a forced-on operating point

* One copy of the bias and its loads for each case, plus a reference copy.
* The loads stand for the OTA tail and subtractor (seven 10u/1u sinks), the
* buffer on pbias, and the two replica sinks on rbias.
.subckt bias_case vsupply en_drive
Rsupply vsupply vdd 10
Ren en_drive en 1k
Vbias vdd vdd_bias 0
* settle rises with en, as the sequencer raises bias_en and settle on one edge
xbias vdd_bias 0 en en pbias nbias rbias piewake_bias

* next stages on nbias
xtail load nbias 0 0 sg13_lv_nmos w=10u l=1u ng=5
xsubtract load nbias 0 0 sg13_lv_nmos w=10u l=1u ng=2
xload load load vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xsense sense nbias 0 0 sg13_lv_nmos w=10u l=1u
Vsense sense_load sense 0
xsense_load sense_load sense_load vdd vdd sg13_lv_pmos w=10u l=1u

* buffer on pbias
xbuffer vdd 0 mic bufout pbias rbias piewake_buffer
Cmic mic 0 5p

* replica sinks on rbias
xreplica replica rbias 0 0 sg13_lv_nmos w=1u l=1u
xreplica_load replica replica vdd vdd sg13_lv_pmos w=1u l=1u
Cwire en 0 5f
.ends

* reference copy, bias forced on through nodesets
Vref_supply ref_supply 0 {vdd}
Vref_en ref_en 0 {vdd}
xref ref_supply ref_en bias_case
.nodeset v(xref.nbias)=0.2 v(xref.xbias.pcore)={vdd-0.4}

* case 1: power-down release, en rises at 20 us
Vsupply1 supply1 0 {vdd}
Ven1 en1 0 pwl(0 0 20u 0 20.1u {vdd})
x1 supply1 en1 bias_case

* case 2: 10 us supply ramp with en high
Vsupply2 supply2 0 pwl(0 0 20u 0 30u {vdd})
x2 supply2 supply2 bias_case

* case 3: 1 ms supply ramp with en high
Vsupply3 supply3 0 pwl(0 0 20u 0 1.02m {vdd})
x3 supply3 supply3 bias_case

* case 4: en raised at 5 us while the supply ramps from 20 us to 120 us
Vsupply4 supply4 0 pwl(0 0 20u 0 120u {vdd})
Ven4 en4 0 pwl(0 0 5u 0 5.1u {vdd})
x4 supply4 en4 bias_case

.save i(v.xref.Vsense) i(v.xref.Vbias) i(v.x1.Vsense) i(v.x2.Vsense) i(v.x3.Vsense) i(v.x4.Vsense)
+ @n.xref.xreplica.nsg13_lv_nmos[ids]

.control
tran 0.1u 1.2m

* reference currents at the forced-on operating point
meas tran target find i(v.xref.Vsense) at=0
meas tran replica find @n.xref.xreplica.nsg13_lv_nmos[ids] at=0
meas tran supply find i(v.xref.Vbias) at=0
let inbias_ua = target*1e6
let irbias_na = replica*1e9
let ibias_ua = supply*1e6
echo "inbias_ua = $&inbias_ua"
echo "irbias_na = $&irbias_na"
echo "ibias_ua = $&ibias_ua"

* A failed meas keeps its old value, so each entry time starts at -1 and stays there when a case never settles.
let enter1 = -1
let enter2 = -1
let enter3 = -1
let enter4 = -1
let deviation1 = abs(i(v.x1.Vsense)/target-1)
let deviation2 = abs(i(v.x2.Vsense)/target-1)
let deviation3 = abs(i(v.x3.Vsense)/target-1)
let deviation4 = abs(i(v.x4.Vsense)/target-1)
meas tran enter1 when deviation1=0.05 fall=last
meas tran enter2 when deviation2=0.05 fall=last
meas tran enter3 when deviation3=0.05 fall=last
meas tran enter4 when deviation4=0.05 fall=last
meas tran end1 find deviation1 at=1.2m
meas tran end2 find deviation2 at=1.2m
meas tran end3 find deviation3 at=1.2m
meas tran end4 find deviation4 at=1.2m

* time from the later of en and the supply's final value
let case1_us = (enter1-20.1u)*1e6
let case2_us = (enter2-30u)*1e6
let case3_us = (enter3-1.02m)*1e6
let case4_us = (enter4-120u)*1e6
echo "case1_us = $&case1_us"
echo "case2_us = $&case2_us"
echo "case3_us = $&case3_us"
echo "case4_us = $&case4_us"
let worst = max(max(case1_us,case2_us),max(case3_us,case4_us))
if worst < 0
  let worst = 0
end
let entered = min(min(enter1,enter2),min(enter3,enter4))
let outside = max(max(end1,end2),max(end3,end4))

* no figure when the reference is dead or a case never stays in the band
if target < 0.2u
  echo "startup void: reference bias off"
else
  if entered < 0
    echo "startup void: a case never entered the band"
  else
    if outside > 0.05
      echo "startup void: a case left the band"
    else
      echo "bias_us = $&worst"
    end
  end
end
.endc

.end
