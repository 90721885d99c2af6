* Cascode-node coils
.subckt xnode x1a x1b x2a x2b x3a x3b x4a x4b lx=0.55n $ tuned with the drawn core and the antiphase neutralising capacitors
x1 x1a x1b coil l={lx}
x2 x2a x2b coil l={lx}
x3 x3a x3b coil l={lx}
x4 x4a x4b coil l={lx}
.ends xnode
