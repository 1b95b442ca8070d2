* CSA AMPLIFIER: input devices, fold, load, bias, gate filters, the gate buffer of the reset
* devices and the power-on release. The feedback and pole-zero devices are in csa_core.
.subckt csa_amp in out g gset vrep por vdd vss ib

* INPUT AND FOLD
XM1a fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.44 as=0.87 pd=4.16 ps=8.32 $ 4 x 13.6 uA at 2.3 uA/sq, gm/ID near 8 in the lvt L 0.5 table, so gm1 is 0.45 mS; each is the stage-1 input device
XM1b fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.44 as=0.87 pd=4.16 ps=8.32
XM1c fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.44 as=0.87 pd=4.16 ps=8.32
XM1d fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.44 as=0.87 pd=4.16 ps=8.32
XMn1 fold ndf vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=2.9 as=3.48 pd=21.16 ps=27.74 $ 61 uA at 6 uA/sq, gm/ID near 9 in the nfet L 4 table; 160 um2 for its 1/f
XMc1 out vcn fold vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fold cascode, 10 uA, low VGS

* OUTPUT LOAD
* The output sits one VSD of Mf above the input, so the cascoded load has only 0.32 V (ff_hot)
* to 0.53 V (ss_cold). Both devices run near weak inversion to stay saturated in it.
XMp1 pc vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=12 ad=13.92 as=15.08 pd=108.3 ps=117.2 $ 6 uA at 0.06 uA/sq, saturated at 0.15 V
XMp2 out vcp pc vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ load cascode, weak inversion

XMis gset nw vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ about 2 nA into Ms; W 0.42 at L 20 is a broken ss bin

* COMMON GATE BUFFER
* The Mz gates hold about 1600 um2 on the CSA output, which Ms alone would let the gate follow
* for 100 us after a photon. A unity-gain OTA copies the Ms level onto the gate, and its load is
* its compensation. It brings the gate back within a few us (pz bench at tt, schematic).
* XMpor still wins because the OTA sources at most its 1 uA tail.
XMgt gtail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 uA tail, copy of the reference
XMga gmir gset gtail gtail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for the tail headroom at ss_cold, 16 um2 against offset
XMgb g g gtail gtail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMgc gmir gmir vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long against the drain swing of the output side
XMgd g gmir vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpor g rel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ power-on: common gate low, Mf fully on, released by the ramp on rel

* RELEASE OF THE COMMON GATE
* After por the gate of the pull-down ramps down at a few mV/us, so its current, and with it the
* current of Mf, falls slowly through weak inversion and Mf keeps removing its own channel charge
* from the input. A fast release leaves that charge on Cf and strands the CSA at 0 pA.
XMrc por por rel vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ charges rel to a VT below por
XMrs rel nw vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ about 2 nA, as MIs
XCrel rel vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.35 pF



* REPLICA OF THE INPUT LEVEL
XMr vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ M1 current density at 2 uA
XCr vrep vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ takes the displacement current of the common gate

* BIAS
XMpd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 uA reference from bias
XMpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 $ 1/6 of the load
XMp3 nd ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp4 vcn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp5 nw ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnr vrep nd vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ 1/50 of Mn1
XMnb vbp nd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
XMcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fold cascode gate
XMnw nw nw vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=6.96 pd=42.32 ps=55.48 $ weak inversion reference, 1/1400 of it in MIs
XMcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load cascode gate, splits the headroom evenly at ff_hot
XCcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 2 pF, quiets the cascode gates
XCcp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMcpn vcp nd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18

* GATE FILTERS OF THE FOLD AND LOAD SOURCES
* The mirrors multiply the reference's noise by 50 and 6, so their gates sit behind a long
* low-VT transistor and a 5 pF MIM capacitor. por bypasses the filters while the bias settles.
* The fold gate's filter takes its gate from a low-VT diode on nd at 2 nA, 48 times its W/L, so it
* passes about 40 pA at every corner. With its gate on vcn it was 1.4 TOhm at ss_cold.
XMfn ndf fge nd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.6 GOhm, 3 ms with XCfn
XMfe fge fge nd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfq fge fgq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2 nA from the MIs copy below
XMfr fgq fgq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMft fgq nw vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ about 2 nA, as MIs
XMbn ndf por nd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bypass under por
XCfn ndf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, MIM because a MOS gate leaks more than the filter passes
* The load gate sits 0.5 V under the supply, too high for an NMOS filter. Its PMOS filter takes
* its gate from a diode at 2 nA with 48 times its W/L, so it passes about 40 pA at every corner.
XMfp vbpf fgn vbp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.6 GOhm, 3 ms with XCfp
XMfd fgn fgn vbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 48 times the W/L of the filter, so the filter passes about 40 pA
XMfs fgn nw vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ about 2 nA, as MIs
XMbp vbpf porb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bypass under por
XMip porb por vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMin porb por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCfp vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF to vdd

.ends csa_amp
