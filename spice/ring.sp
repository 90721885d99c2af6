* Source ring
* One coil per side joins adjacent corners, and one strap per corner takes
* the ring to vss. In the high range the corners are virtual grounds and
* carry nothing. In the low range each corner carries one device's current.
.subckt ring c12 c23 c34 c41 vss
x12 c12 c23 coil l=0.3n
x23 c23 c34 coil l=0.3n
x34 c34 c41 coil l=0.3n
x41 c41 c12 coil l=0.3n
xs12 c12 vss coil l=0.3n
xs23 c23 vss coil l=0.3n
xs34 c34 vss coil l=0.3n
xs41 c41 vss coil l=0.3n
.ends ring
