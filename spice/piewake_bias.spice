* piewake_bias: beta multiplier with start-up and power-down
.subckt piewake_bias vdd vss en settle pbias nbias rbias

* enable inverter
XMenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* core, one diode a branch
* XM1 is the contract sink itself, so a 10u/1u copy on nbias carries about 1 uA at Vds 0.6 V (0.7 uA in XM1 at its own Vds)
XM1 nbias nbias vss vss sg13_lv_nmos w=10u l=1u
XM2 pcore nbias source vss sg13_lv_nmos w=10u l=1u m=8
* sets the core current
XR1 source rfoot vss rppd w=0.5u l=215u b=0
XM3 nbias pcore vdd vdd sg13_lv_pmos w=4u l=2u
XM4 pcore pcore vdd vdd sg13_lv_pmos w=4u l=2u

* buffer current-source bias, off the core
* pbias sets the follower's current, so a mirror of nbias would carry the core's flicker into
* the signal path (29 uVrms at the input, signoff sim noise at tt_1v20_27). XR3 sets the diode
* current from the supply instead: 1.6 uA at typical, 1.15 at ss_1v08_m20, 2.2 at ff_1v32_85.
XM6 praw praw pdeg vdd sg13_lv_pmos w=8u l=4u
XR2 vdd pdeg vss rppd w=0.5u l=435u b=0
* wide for low flicker, 190 kohm
XR3 praw pfoot vss rppd w=1u l=748u b=0

* pbias filter
* The diode current follows the supply, which put 0.065 V/V of ripple on the buffer's output.
* pbias is held to vdd by 20 pF through a long element, so the source's gate-source voltage
* stays put in the audio band. The element is an NMOS one replica drop below its gate, fed by a
* 1/640 copy of the diode current, so its resistance tracks that current over the corners.
* At l=200u the corner sat at 26 to 57 Hz, and at 100 Hz the buffer's output still carried
* 0.022 V/V of supply at tt_1v20_27, which Cin/Cf multiplies by ten. That path set the
* channel's supply rejection at 100 Hz (36.8 dB at tt, 30.9 at ff_1v32_85, scratch copies of the
* psr bench). At l=600u the element drops 3.4 to 22 mV over the corners, which costs the
* follower 1 to 3% of its current. With 10 pF the lowest rejection from 100 Hz to 20 kHz was
* 39.1 dB with slow transistors and bcs passives, because the buffer's path and ref's path cancel
* only in part and bcs passives move the buffer's. 20 pF takes the buffer's share down so the
* cancellation matters less (psr bench at the locked and passives corners, scratch copies).
XMfeed qgate praw pdeg vdd sg13_lv_pmos w=0.15u l=48u
XMqrep qgate qgate praw vss sg13_lv_nmos w=2u l=1u
XMfilter praw qgate pbias vss sg13_lv_nmos w=0.15u l=600u
XCfilter1 pbias vdd cap_cmim w=58u l=58u
XCfilter2 pbias vdd cap_cmim w=58u l=58u
XCfilter3 pbias vdd cap_cmim w=58u l=58u
XCfilter4 pbias vdd cap_cmim w=58u l=58u

* filter bypass in fast settle, and in power-down so that pbias follows the clamp
* The NMOS has little overdrive at ss_1v08_m20. It is wide so that the follower's current is up
* within the first 16 cycles, before Cin's plate starts to average bufout, whose rise it would lag.
XMfsettle praw settle pbias vss sg13_lv_nmos w=2u l=0.13u
XMfpd pbias en praw vdd sg13_lv_pmos w=0.15u l=0.13u
* qgate held to praw in power-down, where the replica and its feed are both off and qgate would
* float. ngspice then found no operating point for three or more channels at ss_1v08_m20.
XMqpd qgate en praw vdd sg13_lv_pmos w=0.15u l=0.13u

* pseudo-resistor replica
* 1 nA per 1u/1u at typical; at ff_1v32_85 rbias sits near vss because the lv NMOS leaks more than the replica at zero gate voltage
XM7 rbias pcore vdd vdd sg13_lv_pmos w=0.8u l=10u
XM8 rbias rbias vss vss sg13_lv_nmos w=20u l=1u

* start-up
* XM9 is a weak pull-up (57 nA at typical) that XM10 overrides once nbias is up; start then releases XM12.
XM9 start enb vdd vdd sg13_lv_pmos w=0.15u l=100u
XM10 start nbias vss vss sg13_lv_nmos w=4u l=1u
XM11 start enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XM12 pcore start vss vss sg13_lv_nmos w=0.5u l=0.5u

* power-down clamps
XM13 pcore en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM14 praw en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM15 nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XM16 rbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* power-down feet
* XM2 leaks about 0.46 uA at ff_1v32_85 with nbias at vss and its drain clamped to vdd, and
* XR3 would draw from the clamped pbias, so both feet are opened. Short switches leak only
* 2 nA/um there.
XM17 rfoot en vss vss sg13_lv_nmos w=2u l=0.13u
XM18 pfoot en vss vss sg13_lv_nmos w=5u l=0.13u

* wire load
Cenb enb vss 2f
Cpcore pcore vss 3f
Csource source vss 3f
Cpdeg pdeg vss 3f
Cpraw praw vss 3f
Cqgate qgate vss 1f
Cstart start vss 2f
Crfoot rfoot vss 1f
Cpfoot pfoot vss 1f
.ends
