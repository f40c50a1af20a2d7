* piewake_buffer: PMOS source follower with a gate-biased pseudo-resistor
.subckt piewake_buffer vdd vss in out pbias rbias

* follower in its own n-well
* 10 um2 at about 2 uA sits near the best trade of flicker against gate current in the
* characterisation table. It gives 22 uVrms at the input (signoff sim noise at tt_1v20_27). Its
* gate current, igs and igd together, is 4.3 pA at typical and 15 pA at ff_1v32_85, above the
* 12 pA drift line there; wake at ff_1v32_85 still settles within 4.1 mV.
XMf vss in out out sg13_lv_pmos w=10u l=1u ng=2

* current source, 1.35x the bias diode XM6
* 2.2 uA at typical, 1.5 at ss_1v08_m20, 2.9 at ff_1v32_85. The 165 kohm degeneration brings its
* gm to 0.12 of the follower's, where its noise is 1.5 uVrms at the input.
XMcs out pbias degen vdd sg13_lv_pmos w=10.8u l=4u
XRcs vdd degen vss rppd w=0.675u l=435u b=0

* gate pseudo-resistor
* Two long elements in series halve the leakage at ff_1v32_85. The width keeps the drop at in
* near 8 mV at typical, because that drop builds up after wake and pulls out down.
XMr1 in rbias mid vss sg13_lv_nmos w=0.3u l=100u
XMr2 mid rbias vss vss sg13_lv_nmos w=0.3u l=100u

* wire load
Cdegen degen vss 2f
Cmid mid vss 1f
.ends
