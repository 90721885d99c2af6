spur measurement case
* A carrier with pump sidebands of known level, a square pump clock and a
* rippled rail, written as the spur bench writes them.
.param amp = 1.5
.param fp = 150e6
.param upper = 1e-3
.param lower = 0
.param ripple = 2e-3
bout out 0 v = {amp}*(sin(2*pi*2.45e9*time) + {upper}*sin(2*pi*(2.45e9+{fp})*time) + {lower}*sin(2*pi*(2.45e9-{fp})*time))
brail rail 0 v = 1.3 + {ripple}/2*sin(2*pi*{fp}*time)
vclk clk 0 pulse(0 1.2 0 0.2n 0.2n {0.5/fp-0.2n} {1/fp})
rout out 0 1k
rrail rail 0 1k
rclk clk 0 1k
.control
tran 2p 60n 0 2p
let vout = v(out)
let vcg = v(rail)
let clock = v(clk)
write spur.raw vout vcg clock
.endc
.end
