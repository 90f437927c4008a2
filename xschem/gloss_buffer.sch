v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=in}
C {opin.sym} -400 -940 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -920 0 0 {name=p5 lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=M0 L=1 W=40 nf=4 mult=1 ad=5.8 pd=41.16 as=8.7 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bias diode, 10 uA} -40 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -770 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -830 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 -800 0 0 {name=M5 L=1 W=80 nf=8 mult=1 ad=11.6 pd=82.32 as=14.5 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail, 20 uA} 220 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -770 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 -800 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 -830 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -800 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -800 0 0 {name=M1 L=0.5 W=120 nf=12 mult=1 ad=17.4 pd=123.5 as=20.3 ps=144.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak inversion at 0.3 V input} 480 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -770 0 1 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 500 -800 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 -830 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 -800 0 1 {name=l12 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 780 -800 0 0 {name=M2 L=0.5 W=120 nf=12 mult=1 ad=17.4 pd=123.5 as=20.3 ps=144.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -770 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 760 -800 0 0 {name=l14 sig_type=std_logic lab=sense}
C {lab_pin.sym} 800 -830 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 -800 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -800 0 0 {name=M3 L=6 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long load for gain} 1000 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -830 0 1 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1020 -800 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1060 -770 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -800 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -800 0 0 {name=M4 L=6 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 -800 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1320 -770 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -800 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_m1.sym} 1560 -800 0 0 {name=R1 W=0.5 L=4 model=res_generic_m1 mult=1}
T {feedback strap, kept as its own net so that the loop can be probed} 1520 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -830 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1560 -770 0 0 {name=l26 sig_type=std_logic lab=sense}
