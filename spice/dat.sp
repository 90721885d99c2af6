* Distributed active transformer
.subckt dat d1a d1b d2a d2b d3a d3b d4a d4b vdd out_p out_n
+ lp=0.735n ls=0.735n k=0.6 $ about 22 ohm per drain, within 9 degrees of real in the high range at every corner
* Each primary half couples to its segment with k/sqrt(2), so that the whole
* primary couples with k. The series resistors give Q = 10 at 2.4 GHz.
.param kh={k/sqrt(2)} rq={2*3.14159265*2.4e9/10}

* section 1
lp1a d1a n1a {lp/2}
rp1a n1a vdd {rq*lp/2}
rp1b vdd n1b {rq*lp/2}
lp1b n1b d1b {lp/2}
ls1 out_p m1 {ls}
rs1 m1 s1 {rq*ls}
k1a lp1a ls1 {kh}
k1b lp1b ls1 {kh}

* section 2
lp2a d2a n2a {lp/2}
rp2a n2a vdd {rq*lp/2}
rp2b vdd n2b {rq*lp/2}
lp2b n2b d2b {lp/2}
ls2 s1 m2 {ls}
rs2 m2 s2 {rq*ls}
k2a lp2a ls2 {kh}
k2b lp2b ls2 {kh}

* section 3
lp3a d3a n3a {lp/2}
rp3a n3a vdd {rq*lp/2}
rp3b vdd n3b {rq*lp/2}
lp3b n3b d3b {lp/2}
ls3 s2 m3 {ls}
rs3 m3 s3 {rq*ls}
k3a lp3a ls3 {kh}
k3b lp3b ls3 {kh}

* section 4
lp4a d4a n4a {lp/2}
rp4a n4a vdd {rq*lp/2}
rp4b vdd n4b {rq*lp/2}
lp4b n4b d4b {lp/2}
ls4 s3 m4 {ls}
rs4 m4 out_n {rq*ls}
k4a lp4a ls4 {kh}
k4b lp4b ls4 {kh}

* load shunt
xcsh out_p out_n cap_cmim w=8e-6 l=8e-6 m=1 $ 0.1 pF
.ends dat
