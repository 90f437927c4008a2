v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -680 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -660 0 0 {name=p3 lab=rf_in}
C {iopin.sym} -600 -640 0 0 {name=p4 lab=iref}
C {iopin.sym} -600 -620 0 0 {name=p5 lab=vg}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=vgd}
C {iopin.sym} -600 -580 0 0 {name=p7 lab=vgr}
C {iopin.sym} -600 -560 0 0 {name=p8 lab=vrect}
C {iopin.sym} -600 -540 0 0 {name=p9 lab=vrep}
C {iopin.sym} -600 -520 0 0 {name=p10 lab=ib_amp}
C {iopin.sym} -600 -500 0 0 {name=p11 lab=ib_buf}
C {iopin.sym} -600 -480 0 0 {name=p12 lab=ib_dac}
T {rectifier} 0 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=Cc_d model=cap_mim_m3_1 W=13.2 L=13.2 MF=1 spiceprefix=X}
T {350 fF, k near 0.9 against the gate} 30 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=gate_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -300 0 0 {name=Rg_d L=49 model=res_high_po_0p35 spiceprefix=X mult=1}
T {50 kOhm, pole near 8 MHz with Cc} 230 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -330 0 1 {name=l3 sig_type=std_logic lab=gate_d}
C {lab_pin.sym} 200 -270 0 1 {name=l4 sig_type=std_logic lab=vgd}
C {lab_pin.sym} 180 -300 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_rf_d L=1.8 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4.5 um2 for matching, vov near 0.2 V at 7.5 uA} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=gate_d}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vrect}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M_dc_d L=1.8 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dc-only twin, M = 1} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=vgd}
C {lab_pin.sym} 320 30 0 1 {name=l12 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 320 0 0 1 {name=l13 sig_type=std_logic lab=vrect}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Ch_d model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
T {5 pF hold, ripple under 1 mV at 0.5 GHz} 30 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l14 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 0 330 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M_tc_d L=0.5 W=30 nf=3 mult=1 ad=5.8 pd=41.16 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail cascode, 3 units} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 1 {name=l16 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 280 300 0 0 {name=l17 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 320 330 0 1 {name=l18 sig_type=std_logic lab=tail_d}
C {lab_pin.sym} 320 300 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M_t_d L=2 W=30 nf=3 mult=1 ad=5.8 pd=41.16 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail sink 15 uA, 60 um2 for 1 mV at the node} 340 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 470 0 1 {name=l20 sig_type=std_logic lab=tail_d}
C {lab_pin.sym} 280 500 0 0 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 530 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l23 sig_type=std_logic lab=vss}
T {replica} 900 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=Cc_r model=cap_mim_m3_1 W=13.2 L=13.2 MF=1 spiceprefix=X}
T {equal to Cc_d, top plate grounded} 930 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -330 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -270 0 0 {name=l25 sig_type=std_logic lab=gate_r}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -300 0 0 {name=Rg_r L=49 model=res_high_po_0p35 spiceprefix=X mult=1}
T {equal to Rg_d} 1130 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -330 0 1 {name=l26 sig_type=std_logic lab=gate_r}
C {lab_pin.sym} 1100 -270 0 1 {name=l27 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 1080 -300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M_rf_r L=1.8 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M_rf_d} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=gate_r}
C {lab_pin.sym} 920 30 0 1 {name=l31 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 920 0 0 1 {name=l32 sig_type=std_logic lab=vrep}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M_dc_r L=1.8 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M_dc_d} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 1220 30 0 1 {name=l35 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1220 0 0 1 {name=l36 sig_type=std_logic lab=vrep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=Ch_r model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
T {equal to Ch_d} 930 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 270 0 0 {name=l37 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 900 330 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M_tc_r L=0.5 W=30 nf=3 mult=1 ad=5.8 pd=41.16 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M_tc_d} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l39 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1180 300 0 0 {name=l40 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1220 330 0 1 {name=l41 sig_type=std_logic lab=tail_r}
C {lab_pin.sym} 1220 300 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M_t_r L=2 W=30 nf=3 mult=1 ad=5.8 pd=41.16 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M_t_d} 1240 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 470 0 1 {name=l43 sig_type=std_logic lab=tail_r}
C {lab_pin.sym} 1180 500 0 0 {name=l44 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1220 530 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l46 sig_type=std_logic lab=vss}
T {gate bias and trim} 1600 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -300 0 0 {name=Rt_d L=16.8 model=res_high_po_1p41 spiceprefix=X mult=1}
T {4 kOhm, 40 nA dac unit gives 0.16 mV} 1630 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -330 0 1 {name=l47 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1600 -270 0 1 {name=l48 sig_type=std_logic lab=vgd}
C {lab_pin.sym} 1580 -300 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 -300 0 0 {name=Rt_r L=16.8 model=res_high_po_1p41 spiceprefix=X mult=1}
T {equal to Rt_d} 1930 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -330 0 1 {name=l50 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1900 -270 0 1 {name=l51 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 1880 -300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=Cb_d model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
T {1 pF, keeps rf off the dc twin} 1630 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l53 sig_type=std_logic lab=vgd}
C {lab_pin.sym} 1600 30 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=Cb_r model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
T {equal to Cb_d} 1930 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -30 0 0 {name=l55 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 1900 30 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=Cb_g model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
T {1 pF on vg} 2230 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 -30 0 0 {name=l57 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2200 30 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=M_p_vg L=1 W=30 nf=3 mult=1 ad=5.8 pd=41.16 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {15 uA, feeds M_vg and the dac load on vg} 2240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 270 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 300 0 0 {name=l60 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 330 0 1 {name=l61 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2220 300 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=M_vg L=1.8 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode copy of M_dc, same current density} 2240 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 470 0 1 {name=l63 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2180 500 0 0 {name=l64 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2220 530 0 1 {name=l65 sig_type=std_logic lab=vset}
C {lab_pin.sym} 2220 500 0 1 {name=l66 sig_type=std_logic lab=vset}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 700 0 0 {name=R_set L=39.6 model=res_high_po_0p35 spiceprefix=X mult=1}
T {40.5 kOhm at 8.2 uA, sets vrect near 0.33 V} 2230 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 670 0 1 {name=l67 sig_type=std_logic lab=vset}
C {lab_pin.sym} 2200 730 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 700 0 0 {name=l69 sig_type=std_logic lab=vss}
T {reference and mirrors} 0 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M_c_in L=0.5 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input cascode, 2 units} 40 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l70 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 1100 0 0 {name=l71 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 1130 0 1 {name=l72 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} 20 1100 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M_in L=2 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {iref input, 2 units of 10/2 at 5 uA} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 1 {name=l74 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} -20 1300 0 0 {name=l75 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1330 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=M_p_bc L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {5 uA for the cascode bias} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 930 0 1 {name=l80 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 320 900 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=M_bc L=4 W=2.4 nf=1 mult=1 ad=0.696 pd=5.38 as=0.696 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak diode, vbc leaves about 0.15 V on the sinks} 340 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1070 0 1 {name=l82 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 280 1100 0 0 {name=l83 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 320 1130 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1100 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M_p_d L=1 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pfet mirror diode, 10 uA} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l87 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 930 0 1 {name=l88 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 900 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M_s_p L=2 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA into the pfet diode, no cascode, so the bias cannot rest at zero current} 640 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1270 0 1 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 1300 0 0 {name=l95 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 1330 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1300 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=M_c_amp L=0.5 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, 2 units} 940 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1070 0 1 {name=l98 sig_type=std_logic lab=ib_amp}
C {lab_pin.sym} 880 1100 0 0 {name=l99 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 920 1130 0 1 {name=l100 sig_type=std_logic lab=amp_mid}
C {lab_pin.sym} 920 1100 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=M_s_amp L=2 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {op-amp bias, 10 uA} 940 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1270 0 1 {name=l102 sig_type=std_logic lab=amp_mid}
C {lab_pin.sym} 880 1300 0 0 {name=l103 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 1330 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1300 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M_c_buf L=0.5 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, 2 units} 1240 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1070 0 1 {name=l106 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 1180 1100 0 0 {name=l107 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1220 1130 0 1 {name=l108 sig_type=std_logic lab=buf_mid}
C {lab_pin.sym} 1220 1100 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M_s_buf L=2 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {buffer bias, 10 uA} 1240 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1270 0 1 {name=l110 sig_type=std_logic lab=buf_mid}
C {lab_pin.sym} 1180 1300 0 0 {name=l111 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1220 1330 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=M_p_dac L=1 W=9.3 nf=1 mult=1 ad=2.7 pd=19.2 as=2.7 ps=19.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dac bias, 5 uA, trimmed for the unit current of the pfet mirror} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l115 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 930 0 1 {name=l116 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1520 900 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1500 0 0 {name=Cb_bc model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
T {1 pF, keeps the tail ripple out of the cascode bias} 330 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1470 0 0 {name=l124 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 300 1530 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=Cb_n model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
T {1 pF on the sink gates} 30 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1470 0 0 {name=l126 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 1530 0 0 {name=l127 sig_type=std_logic lab=vss}
T {estimated wiring} 1600 1040 0 0 0.4 0.4 {}
C {capa.sym} 1600 1200 0 0 {name=Cw_gd m=1 value=8f footprint=1206 device="ceramic capacitor"}
T {gate wire and bottom plate of Cc} 1630 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1170 0 0 {name=l118 sig_type=std_logic lab=gate_d}
C {lab_pin.sym} 1600 1230 0 0 {name=l119 sig_type=std_logic lab=vss}
C {capa.sym} 1900 1200 0 0 {name=Cw_gr m=1 value=8f footprint=1206 device="ceramic capacitor"}
T {same on the replica} 1930 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 1170 0 0 {name=l120 sig_type=std_logic lab=gate_r}
C {lab_pin.sym} 1900 1230 0 0 {name=l121 sig_type=std_logic lab=vss}
C {capa.sym} 2200 1200 0 0 {name=Cw_rf m=1 value=4f footprint=1206 device="ceramic capacitor"}
T {pin stub on metal 4, top plate shielded by its bottom plate} 2230 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 1170 0 0 {name=l122 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 2200 1230 0 0 {name=l123 sig_type=std_logic lab=vss}
