* Gate network
.subckt gate_net pre_p pre_n vg g1a g1b g2a g2b g3a g3b g4a g4b vss

* coupling capacitors, one per gate
xc1a pre_p g1a cap_cmim w=65u l=65u m=1 $ 6.4 pF: most of the drain swing reaches the gate
xc1b pre_n g1b cap_cmim w=65u l=65u m=1
xc2a pre_p g2a cap_cmim w=65u l=65u m=1
xc2b pre_n g2b cap_cmim w=65u l=65u m=1
xc3a pre_p g3a cap_cmim w=65u l=65u m=1
xc3b pre_n g3b cap_cmim w=65u l=65u m=1
xc4a pre_p g4a cap_cmim w=65u l=65u m=1
xc4b pre_n g4b cap_cmim w=65u l=65u m=1

* gate coils, antiphase pairs
xl1a g1a j41 coil l=2.05n $ with the preamp load coil, tunes the gates of the drawn core to 2.45 GHz
xl4b g4b j41 coil l=2.05n
xl1b g1b j12 coil l=2.05n
xl2a g2a j12 coil l=2.05n
xl2b g2b j23 coil l=2.05n
xl3a g3a j23 coil l=2.05n
xl3b g3b j34 coil l=2.05n
xl4a g4a j34 coil l=2.05n

* junction bias resistors
xr41 vg j41 vss rsil w=1u l=284u b=0 m=1 $ 2 kohm: isolates the bias amplifier
xr12 vg j12 vss rsil w=1u l=284u b=0 m=1
xr23 vg j23 vss rsil w=1u l=284u b=0 m=1
xr34 vg j34 vss rsil w=1u l=284u b=0 m=1

* junction snubbers
* The junctions are ac grounds for the differential drive only. In common mode
* the gates ring with the preamp load near 1.9 GHz, so each junction is damped
* to vss through 20 ohm and 7 pF, which the differential drive never sees.
xrs41 j41 s41 vss rsil w=5u l=13u b=0 m=1 $ 20 ohm
xcs41 s41 vss cap_cmim w=68u l=68u m=1 $ 7 pF, under MIM.g's 5625 um2
xrs12 j12 s12 vss rsil w=5u l=13u b=0 m=1
xcs12 s12 vss cap_cmim w=68u l=68u m=1
xrs23 j23 s23 vss rsil w=5u l=13u b=0 m=1
xcs23 s23 vss cap_cmim w=68u l=68u m=1
xrs34 j34 s34 vss rsil w=5u l=13u b=0 m=1
xcs34 s34 vss cap_cmim w=68u l=68u m=1

* wire estimates
cw1a g1a vss 20f $ gate net wiring, until extraction
cw1b g1b vss 20f
cw2a g2a vss 20f
cw2b g2b vss 20f
cw3a g3a vss 20f
cw3b g3b vss 20f
cw4a g4a vss 20f
cw4b g4b vss 20f
.ends gate_net
