* Supply decoupling
* Four 75 pF MIM units, each behind 10 ohm of rsil. Together they damp the
* bond-wire ring with about 300 pF and 2.5 ohm.
.subckt decap vdd vss
xc1 vdd n1 cap_cmim w=224e-6 l=224e-6 m=1
xr1 n1 vss vss rsil w=10e-6 l=13e-6 m=1 b=0
xc2 vdd n2 cap_cmim w=224e-6 l=224e-6 m=1
xr2 n2 vss vss rsil w=10e-6 l=13e-6 m=1 b=0
xc3 vdd n3 cap_cmim w=224e-6 l=224e-6 m=1
xr3 n3 vss vss rsil w=10e-6 l=13e-6 m=1 b=0
xc4 vdd n4 cap_cmim w=224e-6 l=224e-6 m=1
xr4 n4 vss vss rsil w=10e-6 l=13e-6 m=1 b=0
.ends decap
