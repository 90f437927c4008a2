v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 260 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=rf_in}
C {ipin.sym} -200 560 0 0 {name=p4 lab=iref}
C {iopin.sym} 1880 -100 0 0 {name=p5 lab=vg}
C {iopin.sym} -20 -40 0 1 {name=p6 lab=vgd}
C {iopin.sym} 680 -40 0 1 {name=p7 lab=vgr}
C {opin.sym} 480 -20 0 0 {name=p8 lab=vrect}
C {opin.sym} 1180 -20 0 0 {name=p9 lab=vrep}
C {opin.sym} 880 560 0 0 {name=p10 lab=ib_amp}
C {opin.sym} 1080 560 0 0 {name=p11 lab=ib_buf}
C {opin.sym} 690 580 0 0 {name=p12 lab=ib_dac}
C {opin.sym} 1280 560 0 0 {name=p13 lab=ib_out}
T {detector quad} -100 -440 0 0 0.4 0.4 {}
T {rectifier} 0 -380 0 0 0.3 0.3 {}
T {replica} 700 -380 0 0 0.3 0.3 {}
T {tails} 40 80 0 0 0.4 0.4 {}
T {tails} 740 80 0 0 0.4 0.4 {}
T {hold} 380 -120 0 0 0.4 0.4 {}
T {hold} 1080 -120 0 0 0.4 0.4 {}
T {gate bias and trim} 1400 -440 0 0 0.4 0.4 {}
T {bias} -100 360 0 0 0.4 0.4 {}
N -200 -300 120 -300 {lab=vdd}
N 120 -300 280 -300 {lab=vdd}
N 280 -300 820 -300 {lab=vdd}
N 820 -300 980 -300 {lab=vdd}
N 980 -300 1500 -300 {lab=vdd}
N -200 260 310 260 {lab=vss}
N 310 260 420 260 {lab=vss}
N 420 260 1010 260 {lab=vss}
N 1010 260 1120 260 {lab=vss}
N 1120 260 1500 260 {lab=vss}
N 1500 260 1560 260 {lab=vss}
N 1560 260 1680 260 {lab=vss}
N 1680 260 1820 260 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -200 3 0 {name=Cc_d model=cap_mim_m3_1 W=13.2 L=13.2 MF=1 spiceprefix=X}
T {350 fF, k near 0.9
against the gate} -120 -260 0 0 0.2 0.2 {}
N -200 -200 -90 -200 {lab=rf_in}
N -30 -200 40 -200 {lab=gate_d}
N 40 -200 80 -200 {lab=gate_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 -100 0 0 {name=Rg_d L=8.4 model=res_high_po_0p35 spiceprefix=X mult=1}
T {10 kOhm, pole near 42 MHz
with Cc, kT/C spread past
the output band} 50 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -100 0 0 {name=l1 sig_type=std_logic lab=vss}
N 40 -200 40 -130 {lab=gate_d}
N 40 -70 40 -40 {lab=vgd}
N 40 -40 220 -40 {lab=vgd}
N -20 -40 40 -40 {lab=vgd}
N 220 -40 220 -200 {lab=vgd}
N 220 -200 240 -200 {lab=vgd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M_rf_d L=0.7 W=6.4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4.5 um2 for matching,
vov near 0.2 V and ft
near 3 GHz at 50 uA} 130 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -200 0 0 {name=M_dc_d L=0.7 W=6.4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dc-only twin, M = 1} 300 -250 0 0 0.2 0.2 {}
N 120 -230 120 -300 {lab=vdd}
N 280 -230 280 -300 {lab=vdd}
N 120 -170 120 -140 {lab=vrect}
N 280 -170 280 -140 {lab=vrect}
N 120 -140 150 -140 {lab=vrect}
N 150 -140 280 -140 {lab=vrect}
N 280 -140 310 -140 {lab=vrect}
N 120 -200 150 -200 {lab=vrect}
N 150 -200 150 -140 {lab=vrect}
N 280 -200 310 -200 {lab=vrect}
N 310 -200 310 -140 {lab=vrect}
N 310 -140 310 -20 {lab=vrect}
N 310 -20 310 30 {lab=vrect}
N 310 -20 420 -20 {lab=vrect}
N 420 -20 480 -20 {lab=vrect}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 60 0 0 {name=Ch_d model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
T {5 pF hold, ripple
under 1 mV at 0.5 GHz} 440 100 0 0 0.2 0.2 {}
N 420 -20 420 30 {lab=vrect}
N 420 90 420 260 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 290 60 0 0 {name=M_tc_d L=0.5 W=200 nf=10 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail cascode, 10 units} 330 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 60 0 0 {name=l2 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 310 60 0 1 {name=l3 sig_type=std_logic lab=vss}
N 310 90 310 130 {lab=tail_d}
C {sky130_fd_pr/nfet_01v8.sym} 290 160 0 0 {name=M_t_d L=2 W=200 nf=10 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail sink, 100 uA at 27 C,
108 to 93 uA at -20 to 85 C} 330 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 160 0 0 {name=l4 sig_type=std_logic lab=iref}
C {lab_pin.sym} 310 160 0 1 {name=l5 sig_type=std_logic lab=vss}
N 310 190 310 260 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -200 3 0 {name=Cc_r model=cap_mim_m3_1 W=13.2 L=13.2 MF=1 spiceprefix=X}
T {equal to Cc_d,
top plate grounded} 580 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 610 -200 0 0 {name=l6 sig_type=std_logic lab=vss}
N 670 -200 740 -200 {lab=gate_r}
N 740 -200 780 -200 {lab=gate_r}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 -100 0 0 {name=Rg_r L=8.4 model=res_high_po_0p35 spiceprefix=X mult=1}
T {equal to Rg_d} 750 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -100 0 0 {name=l7 sig_type=std_logic lab=vss}
N 740 -200 740 -130 {lab=gate_r}
N 740 -70 740 -40 {lab=vgr}
N 740 -40 920 -40 {lab=vgr}
N 680 -40 740 -40 {lab=vgr}
N 920 -40 920 -200 {lab=vgr}
N 920 -200 940 -200 {lab=vgr}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M_rf_r L=0.7 W=6.4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M_rf_d} 830 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -200 0 0 {name=M_dc_r L=0.7 W=6.4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M_dc_d} 1000 -250 0 0 0.2 0.2 {}
N 820 -230 820 -300 {lab=vdd}
N 980 -230 980 -300 {lab=vdd}
N 820 -170 820 -140 {lab=vrep}
N 980 -170 980 -140 {lab=vrep}
N 820 -140 850 -140 {lab=vrep}
N 850 -140 980 -140 {lab=vrep}
N 980 -140 1010 -140 {lab=vrep}
N 820 -200 850 -200 {lab=vrep}
N 850 -200 850 -140 {lab=vrep}
N 980 -200 1010 -200 {lab=vrep}
N 1010 -200 1010 -140 {lab=vrep}
N 1010 -140 1010 -20 {lab=vrep}
N 1010 -20 1010 30 {lab=vrep}
N 1010 -20 1120 -20 {lab=vrep}
N 1120 -20 1180 -20 {lab=vrep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 60 0 0 {name=Ch_r model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
T {equal to Ch_d} 1140 100 0 0 0.2 0.2 {}
N 1120 -20 1120 30 {lab=vrep}
N 1120 90 1120 260 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 990 60 0 0 {name=M_tc_r L=0.5 W=200 nf=10 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M_tc_d} 1030 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 970 60 0 0 {name=l8 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1010 60 0 1 {name=l9 sig_type=std_logic lab=vss}
N 1010 90 1010 130 {lab=tail_r}
C {sky130_fd_pr/nfet_01v8.sym} 990 160 0 0 {name=M_t_r L=2 W=200 nf=10 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M_t_d} 1030 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 970 160 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1010 160 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1010 190 1010 260 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -200 0 0 {name=M_p_vg L=1 W=60 nf=6 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {32 uA, feeds M_vg and
the dac load on vg} 1540 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -200 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1500 -200 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 1500 -230 1500 -300 {lab=vdd}
N 1500 -170 1500 -100 {lab=vg}
N 1500 -100 1500 -70 {lab=vg}
N 1440 -100 1500 -100 {lab=vg}
N 1440 -100 1440 -40 {lab=vg}
N 1440 -40 1460 -40 {lab=vg}
N 1500 -100 1560 -100 {lab=vg}
N 1560 -100 1680 -100 {lab=vg}
N 1680 -100 1820 -100 {lab=vg}
N 1820 -100 1880 -100 {lab=vg}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -40 0 0 {name=M_vg L=0.7 W=3.2 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of M_dc at half its
current, same density} 1310 10 0 0 0.2 0.2 {}
N 1500 -40 1530 -40 {lab=vset}
N 1530 -40 1530 10 {lab=vset}
N 1500 -10 1500 10 {lab=vset}
N 1500 10 1530 10 {lab=vset}
N 1500 10 1500 70 {lab=vset}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 100 0 0 {name=R_set L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
T {12 kOhm at 25 uA, sets
vrect near 0.3 V} 1310 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 100 0 0 {name=l14 sig_type=std_logic lab=vss}
N 1500 130 1500 260 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -10 0 0 {name=Cb_g model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
T {1 pF on vg} 1570 40 0 0 0.2 0.2 {}
N 1560 -100 1560 -40 {lab=vg}
N 1560 20 1560 260 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 -70 0 0 {name=Rt_d L=16.8 model=res_high_po_1p41 spiceprefix=X mult=1}
T {4 kOhm, 40 nA dac
unit gives 0.16 mV} 1620 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 -70 0 0 {name=l15 sig_type=std_logic lab=vss}
N 1680 -40 1680 0 {lab=vgd}
N 1680 0 1680 30 {lab=vgd}
N 1680 0 1720 0 {lab=vgd}
C {lab_pin.sym} 1720 0 0 1 {name=l16 sig_type=std_logic lab=vgd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 60 0 0 {name=Cb_d model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
T {1 pF, keeps rf
off the dc twin} 1690 100 0 0 0.2 0.2 {}
N 1680 90 1680 260 {lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1820 -70 0 0 {name=Rt_r L=16.8 model=res_high_po_1p41 spiceprefix=X mult=1}
T {equal to Rt_d} 1830 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -70 0 0 {name=l17 sig_type=std_logic lab=vss}
N 1820 -40 1820 0 {lab=vgr}
N 1820 0 1820 30 {lab=vgr}
N 1820 0 1860 0 {lab=vgr}
C {lab_pin.sym} 1860 0 0 1 {name=l18 sig_type=std_logic lab=vgr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 60 0 0 {name=Cb_r model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
T {equal to Cb_d} 1830 100 0 0 0.2 0.2 {}
N 1820 90 1820 260 {lab=vss}
C {lab_pin.sym} 100 420 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 100 420 200 420 {lab=vdd}
N 200 420 400 420 {lab=vdd}
N 400 420 650 420 {lab=vdd}
C {lab_pin.sym} -200 900 0 0 {name=l20 sig_type=std_logic lab=vss}
N -200 900 -160 900 {lab=vss}
N -160 900 0 900 {lab=vss}
N 0 900 200 900 {lab=vss}
N 200 900 400 900 {lab=vss}
N 400 900 480 900 {lab=vss}
N 480 900 850 900 {lab=vss}
N 850 900 1050 900 {lab=vss}
N 1050 900 1250 900 {lab=vss}
N -200 560 -160 560 {lab=iref}
N -160 560 -130 560 {lab=iref}
N -160 560 -160 670 {lab=iref}
N -70 560 0 560 {lab=vbn}
N 0 560 0 610 {lab=vbn}
C {sky130_fd_pr/res_high_po_1p41.sym} -100 560 1 0 {name=R_ov L=19.6 model=res_high_po_1p41 spiceprefix=X mult=1}
T {4.8 kOhm, tail gates
48 mV above the mirror} -140 480 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 540 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 760 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {lab_wire.sym} -30 560 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 700 0 0 {name=Cb_n model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
T {1 pF on the
tail gates} -330 740 0 0 0.2 0.2 {}
N -160 730 -160 900 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 640 0 0 {name=M_c_in L=0.5 W=20 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input cascode,
one unit} 30 590 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 640 0 0 {name=l21 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 0 640 0 1 {name=l22 sig_type=std_logic lab=vss}
N 0 670 0 730 {lab=in_mid}
C {sky130_fd_pr/nfet_01v8.sym} -20 760 0 0 {name=M_in L=2 W=50 nf=2 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror input, two
fingers of 25/2 at 10 uA} 30 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 760 0 1 {name=l23 sig_type=std_logic lab=vss}
N 0 790 0 900 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 500 0 0 {name=M_p_d L=1 W=20 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pfet mirror
diode, 10 uA} 230 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 500 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 200 470 200 420 {lab=vdd}
N 200 530 200 600 {lab=vbp}
N 200 600 200 730 {lab=vbp}
N 140 600 200 600 {lab=vbp}
N 140 500 140 600 {lab=vbp}
N 140 500 160 500 {lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 180 760 0 0 {name=M_s_p L=2 W=50 nf=2 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA into the pfet
diode, no cascode, so
the bias cannot rest
at zero current} 210 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 760 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 200 760 0 1 {name=l26 sig_type=std_logic lab=vss}
N 200 790 200 900 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 500 0 0 {name=M_p_bc L=1 W=10 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {5 uA for the
cascode bias} 430 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 500 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 500 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 400 470 400 420 {lab=vdd}
N 400 530 400 620 {lab=vbc}
N 400 620 400 730 {lab=vbc}
N 340 620 400 620 {lab=vbc}
N 340 620 340 760 {lab=vbc}
N 340 760 360 760 {lab=vbc}
N 400 620 480 620 {lab=vbc}
N 480 620 480 650 {lab=vbc}
N 480 620 520 620 {lab=vbc}
C {lab_pin.sym} 520 620 0 1 {name=l29 sig_type=std_logic lab=vbc}
C {sky130_fd_pr/nfet_01v8.sym} 380 760 0 0 {name=M_bc L=4 W=2.4 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak diode, vbc leaves
about 0.15 V on the sinks} 345 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 760 0 1 {name=l30 sig_type=std_logic lab=vss}
N 400 790 400 900 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 680 0 0 {name=Cb_bc model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
T {1 pF, keeps the tail
ripple out of the
cascode bias} 500 700 0 0 0.2 0.2 {}
N 480 710 480 900 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 630 500 0 0 {name=M_p_dac L=1 W=9.3 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dac bias, 5 uA, trimmed
for the unit current
of the pfet mirror} 680 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 610 500 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 650 500 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 650 470 650 420 {lab=vdd}
N 650 530 650 580 {lab=ib_dac}
N 650 580 690 580 {lab=ib_dac}
C {sky130_fd_pr/nfet_01v8.sym} 830 640 0 0 {name=M_c_amp L=0.5 W=20 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, one unit} 870 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 810 640 0 0 {name=l33 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 850 640 0 1 {name=l34 sig_type=std_logic lab=vss}
N 850 610 850 560 {lab=ib_amp}
N 850 560 880 560 {lab=ib_amp}
N 850 670 850 730 {lab=amp_mid}
C {sky130_fd_pr/nfet_01v8.sym} 830 760 0 0 {name=M_s_amp L=2 W=50 nf=2 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {op-amp bias,
10 uA} 870 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 810 760 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 850 760 0 1 {name=l36 sig_type=std_logic lab=vss}
N 850 790 850 900 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1030 640 0 0 {name=M_c_buf L=0.5 W=20 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, one unit} 1070 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1010 640 0 0 {name=l37 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1050 640 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1050 610 1050 560 {lab=ib_buf}
N 1050 560 1080 560 {lab=ib_buf}
N 1050 670 1050 730 {lab=buf_mid}
C {sky130_fd_pr/nfet_01v8.sym} 1030 760 0 0 {name=M_s_buf L=2 W=50 nf=2 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {buffer bias,
10 uA} 1070 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1010 760 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1050 760 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1050 790 1050 900 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1230 640 0 0 {name=M_c_out L=0.5 W=20 nf=1 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, one unit} 1270 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1210 640 0 0 {name=l41 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1250 640 0 1 {name=l42 sig_type=std_logic lab=vss}
N 1250 610 1250 560 {lab=ib_out}
N 1250 560 1280 560 {lab=ib_out}
N 1250 670 1250 730 {lab=out_mid}
C {sky130_fd_pr/nfet_01v8.sym} 1230 760 0 0 {name=M_s_out L=2 W=50 nf=2 mult=1
ad="expr('int((@nf + 1) / 2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2) / 2) * @W / @nf * 0.29')"
pd="expr('2 * int((@nf + 1) / 2) * (@W / @nf + 0.29)')"
ps="expr('2 * int((@nf + 2) / 2) * (@W / @nf + 0.29)')"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vout follower bias,
10 uA} 1270 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1210 760 0 0 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1250 760 0 1 {name=l44 sig_type=std_logic lab=vss}
N 1250 790 1250 900 {lab=vss}
C {lab_wire.sym} 10 -200 0 0 {name=l45 sig_type=std_logic lab=gate_d}
C {lab_wire.sym} 710 -200 0 0 {name=l46 sig_type=std_logic lab=gate_r}
C {lab_wire.sym} 310 110 0 0 {name=l47 sig_type=std_logic lab=tail_d}
C {lab_wire.sym} 1010 110 0 0 {name=l48 sig_type=std_logic lab=tail_r}
C {lab_wire.sym} 1500 40 0 0 {name=l49 sig_type=std_logic lab=vset}
C {lab_wire.sym} 0 700 0 0 {name=l50 sig_type=std_logic lab=in_mid}
C {lab_wire.sym} 850 700 0 0 {name=l51 sig_type=std_logic lab=amp_mid}
C {lab_wire.sym} 1050 700 0 0 {name=l52 sig_type=std_logic lab=buf_mid}
C {lab_wire.sym} 1250 700 0 0 {name=l53 sig_type=std_logic lab=out_mid}
C {lab_wire.sym} 170 600 0 0 {name=l54 sig_type=std_logic lab=vbp}
