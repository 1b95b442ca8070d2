.subckt disc sh vth itrim hit vdd vddd vss ib
* BIAS
XMB0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA reference, L 4 for a quiet mirror
XMT1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 2 uA from two copies
XMT2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 uA into the sink diode
XMB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.45 uA into the cascode diode
XMB4 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, so the fold nodes sit near 0.25 V

* INPUT PAIR
XM1 f1 sh tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt for the 0.25 V input, W*L 40 for 1.8 mV sigma
XM2 itrim vth tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ reference side, its drain takes the trim current

* FOLDED CASCODE
XMS1 f1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.35 uA, L 8 so its mismatch stays below the pair
XMS2 itrim nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 o1 ncas f1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, low VGS for headroom
XMC2 o2 ncas itrim vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML1 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W*L 20 for matching
XML2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The clamp holds o2 within an lvt VGS of o1 while idle. Without it o2 falls onto itrim,
* the cascode leaves saturation and the trim node capacitance slows the first edge.
XMK vdd o1 o2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwo2 o2 vss 2f $ wire load estimate
Cwitrim itrim vss 5f $ wire load estimate

* SECOND STAGE
XM5 x2 o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small gate on o2, trips near the o1 level
XM6 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6 uA

* HYSTERESIS
* About 10 nA is steered from f1 to itrim while hit is high, which lowers the trip point
* by about 1.2 mV. Steering keeps the source node still, so no charge is dumped on itrim.
XMH1 hy1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ six in series for 10 nA from the reference
XMH2 hy2 ib hy1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH3 hy3 ib hy2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH4 hy4 ib hy3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH5 hy5 ib hy4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH6 hy ib hy5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHA itrim hitb hy vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switches
XMHB f1 y hy vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
XMI1N y x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1P y x2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI2N hitb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2P hitb y vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI3N hit hitb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the stretcher and the row logic
XMI3P hit hitb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends disc
