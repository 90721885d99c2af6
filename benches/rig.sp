* Bench rig
* Supply and ground through 1 nH, 0.1 ohm bond wires, RF in through 50 ohm
* per side, 100 ohm differential load (a zero source under each side, which
* the two-port bench drives). Each deck adds its own RF source
* (src_p, src_n) and its en and range_hi levels (en_drive, range_drive).

* supply
vvdd vsup 0 {vdd}
vbw_vdd vsup bwd1 0
lbw_vdd bwd1 bwd2 1n
rbw_vdd bwd2 vdd_chip 0.1
rbw_vss vss_chip bws2 0.1
lbw_vss bws2 bws1 1n
vbw_vss bws1 0 0

* reference current, 100 uA into the pin
iiref vsup iref 100u

* control pins through a driver resistance
ren en_drive en 1k
rrange range_drive range_hi 1k
cen en 0 50f
crange range_hi 0 50f

* RF ports
rsp src_p rfin_p 50
rsn src_n rfin_n 50
rlp rfout_p load_p 50
rln rfout_n load_n 50
vload_p load_p 0 dc 0
vload_n load_n 0 dc 0

xdut rfin_p rfin_n rfout_p rfout_n en range_hi iref vdd_chip vss_chip sisterpairdriver
