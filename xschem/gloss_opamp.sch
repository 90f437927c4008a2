v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -940 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -920 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -900 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=M0 L=1 W=40 nf=4 mult=1 ad=5.8 pd=41.16 as=8.7 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bias diode, 10 uA} -40 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -770 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -830 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 -800 0 0 {name=M7 L=1 W=120 nf=12 mult=1 ad=17.4 pd=123.5 as=20.3 ps=144.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail, 30 uA} 220 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -770 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 -800 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 -830 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -800 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -800 0 0 {name=M1 L=0.5 W=240 nf=24 mult=1 ad=34.8 pd=247 as=37.7 ps=267.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide and short: weak inversion keeps vsg low at 0.3 V input} 480 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -770 0 1 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 500 -800 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 -830 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 -800 0 1 {name=l12 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 780 -800 0 0 {name=M2 L=0.5 W=240 nf=24 mult=1 ad=34.8 pd=247 as=37.7 ps=267.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {120 um2 for 1 mV sigma} 740 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -770 0 1 {name=l13 sig_type=std_logic lab=first}
C {lab_pin.sym} 760 -800 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 800 -830 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 -800 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -800 0 0 {name=M3 L=4 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long load, small share of offset} 1000 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -830 0 1 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1020 -800 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1060 -770 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -800 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -800 0 0 {name=M4 L=4 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 1 {name=l21 sig_type=std_logic lab=first}
C {lab_pin.sym} 1280 -800 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1320 -770 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -800 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -800 0 0 {name=M5 L=4 W=64 nf=8 mult=1 ad=9.28 pd=66.32 as=11.6 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same density as M3, so no systematic offset} 1520 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -830 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1540 -800 0 0 {name=l26 sig_type=std_logic lab=first}
C {lab_pin.sym} 1580 -770 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -800 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -800 0 0 {name=M6 L=1 W=320 nf=32 mult=1 ad=46.4 pd=329.3 as=49.3 ps=349.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {80 uA, swing to vdd - 0.2 V} 1780 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 -770 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1800 -800 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1840 -830 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -800 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {miller, GBW near 70 MHz} -40 -550 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -630 0 0 {name=l33 sig_type=std_logic lab=first}
C {lab_pin.sym} 0 -570 0 0 {name=l34 sig_type=std_logic lab=out}
