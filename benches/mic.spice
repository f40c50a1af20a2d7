* MEMS microphone bench model
* Pressure in Pa drives the membrane as a voltage in uN (1 mm2 of membrane). Current is
* the membrane's velocity in m/s, so the charge on the compliances is its displacement.
* Every mechanical element is noiseless, so .noise sees the readout alone.
.subckt mic_mems pressure voc out vss

* force on the membrane
eforce force vss pressure vss 1

* mass 2.03 ug, damping for a Q near 1, resonance near 25 kHz
lmass force moving 2.03m
rdamp moving spring 318 noisy=0

* membrane stiffness 40 N/m, back volume 10 N/m with a vent below 0.1 Hz
cspring spring back 25n
cback back vss 100n
rvent back vss 16meg noisy=0

* bias 2.5 V over a 4 um gap gives 12.5 mV/Pa open circuit
evoc voc vss spring back 0.015625
csource voc out 5p
.ends
