v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=vrect}
C {ipin.sym} -400 -980 0 0 {name=p2 lab=vrep}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=vref}
C {opin.sym} -400 -940 0 0 {name=p4 lab=inp}
C {opin.sym} -400 -920 0 0 {name=p5 lab=inn}
C {iopin.sym} -400 -900 0 0 {name=p6 lab=vout}
C {iopin.sym} -400 -880 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -800 0 0 {name=Ra0 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
T {R1, 50 kOhm} -40 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -830 0 0 {name=l1 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 0 -770 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 -800 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -800 0 0 {name=Ra1 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
T {R2, 20 units of R1} 220 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -830 0 0 {name=l4 sig_type=std_logic lab=inp}
C {lab_pin.sym} 260 -770 0 0 {name=l5 sig_type=std_logic lab=inp1}
C {lab_pin.sym} 240 -800 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -800 0 0 {name=Ra2 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -830 0 0 {name=l7 sig_type=std_logic lab=inp1}
C {lab_pin.sym} 520 -770 0 0 {name=l8 sig_type=std_logic lab=inp2}
C {lab_pin.sym} 500 -800 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 -800 0 0 {name=Ra3 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -830 0 0 {name=l10 sig_type=std_logic lab=inp2}
C {lab_pin.sym} 780 -770 0 0 {name=l11 sig_type=std_logic lab=inp3}
C {lab_pin.sym} 760 -800 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -800 0 0 {name=Ra4 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -830 0 0 {name=l13 sig_type=std_logic lab=inp3}
C {lab_pin.sym} 1040 -770 0 0 {name=l14 sig_type=std_logic lab=inp4}
C {lab_pin.sym} 1020 -800 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -800 0 0 {name=Ra5 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -830 0 0 {name=l16 sig_type=std_logic lab=inp4}
C {lab_pin.sym} 1300 -770 0 0 {name=l17 sig_type=std_logic lab=inp5}
C {lab_pin.sym} 1280 -800 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -800 0 0 {name=Ra6 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -830 0 0 {name=l19 sig_type=std_logic lab=inp5}
C {lab_pin.sym} 1560 -770 0 0 {name=l20 sig_type=std_logic lab=inp6}
C {lab_pin.sym} 1540 -800 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 -800 0 0 {name=Ra7 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -830 0 0 {name=l22 sig_type=std_logic lab=inp6}
C {lab_pin.sym} 1820 -770 0 0 {name=l23 sig_type=std_logic lab=inp7}
C {lab_pin.sym} 1800 -800 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 -800 0 0 {name=Ra8 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -830 0 0 {name=l25 sig_type=std_logic lab=inp7}
C {lab_pin.sym} 2080 -770 0 0 {name=l26 sig_type=std_logic lab=inp8}
C {lab_pin.sym} 2060 -800 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 -800 0 0 {name=Ra9 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2340 -830 0 0 {name=l28 sig_type=std_logic lab=inp8}
C {lab_pin.sym} 2340 -770 0 0 {name=l29 sig_type=std_logic lab=inp9}
C {lab_pin.sym} 2320 -800 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -800 0 0 {name=Ra10 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -830 0 0 {name=l31 sig_type=std_logic lab=inp9}
C {lab_pin.sym} 2600 -770 0 0 {name=l32 sig_type=std_logic lab=inp10}
C {lab_pin.sym} 2580 -800 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -600 0 0 {name=Ra11 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 0 {name=l34 sig_type=std_logic lab=inp10}
C {lab_pin.sym} 0 -570 0 0 {name=l35 sig_type=std_logic lab=inp11}
C {lab_pin.sym} -20 -600 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -600 0 0 {name=Ra12 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 -630 0 0 {name=l37 sig_type=std_logic lab=inp11}
C {lab_pin.sym} 260 -570 0 0 {name=l38 sig_type=std_logic lab=inp12}
C {lab_pin.sym} 240 -600 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -600 0 0 {name=Ra13 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -630 0 0 {name=l40 sig_type=std_logic lab=inp12}
C {lab_pin.sym} 520 -570 0 0 {name=l41 sig_type=std_logic lab=inp13}
C {lab_pin.sym} 500 -600 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 -600 0 0 {name=Ra14 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -630 0 0 {name=l43 sig_type=std_logic lab=inp13}
C {lab_pin.sym} 780 -570 0 0 {name=l44 sig_type=std_logic lab=inp14}
C {lab_pin.sym} 760 -600 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -600 0 0 {name=Ra15 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -630 0 0 {name=l46 sig_type=std_logic lab=inp14}
C {lab_pin.sym} 1040 -570 0 0 {name=l47 sig_type=std_logic lab=inp15}
C {lab_pin.sym} 1020 -600 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -600 0 0 {name=Ra16 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -630 0 0 {name=l49 sig_type=std_logic lab=inp15}
C {lab_pin.sym} 1300 -570 0 0 {name=l50 sig_type=std_logic lab=inp16}
C {lab_pin.sym} 1280 -600 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -600 0 0 {name=Ra17 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -630 0 0 {name=l52 sig_type=std_logic lab=inp16}
C {lab_pin.sym} 1560 -570 0 0 {name=l53 sig_type=std_logic lab=inp17}
C {lab_pin.sym} 1540 -600 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 -600 0 0 {name=Ra18 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -630 0 0 {name=l55 sig_type=std_logic lab=inp17}
C {lab_pin.sym} 1820 -570 0 0 {name=l56 sig_type=std_logic lab=inp18}
C {lab_pin.sym} 1800 -600 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 -600 0 0 {name=Ra19 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -630 0 0 {name=l58 sig_type=std_logic lab=inp18}
C {lab_pin.sym} 2080 -570 0 0 {name=l59 sig_type=std_logic lab=inp19}
C {lab_pin.sym} 2060 -600 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 -600 0 0 {name=Ra20 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2340 -630 0 0 {name=l61 sig_type=std_logic lab=inp19}
C {lab_pin.sym} 2340 -570 0 0 {name=l62 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2320 -600 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -600 0 0 {name=Ca model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {C2, matches R1 and the input capacitance} 2560 -550 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 -630 0 0 {name=l64 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2600 -570 0 0 {name=l65 sig_type=std_logic lab=vref}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=Rb0 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 0 {name=l66 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 0 -370 0 0 {name=l67 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 -400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -400 0 0 {name=Rb1 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 -430 0 0 {name=l69 sig_type=std_logic lab=inn}
C {lab_pin.sym} 260 -370 0 0 {name=l70 sig_type=std_logic lab=inn1}
C {lab_pin.sym} 240 -400 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -400 0 0 {name=Rb2 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -430 0 0 {name=l72 sig_type=std_logic lab=inn1}
C {lab_pin.sym} 520 -370 0 0 {name=l73 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 500 -400 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 -400 0 0 {name=Rb3 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -430 0 0 {name=l75 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 780 -370 0 0 {name=l76 sig_type=std_logic lab=inn3}
C {lab_pin.sym} 760 -400 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -400 0 0 {name=Rb4 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -430 0 0 {name=l78 sig_type=std_logic lab=inn3}
C {lab_pin.sym} 1040 -370 0 0 {name=l79 sig_type=std_logic lab=inn4}
C {lab_pin.sym} 1020 -400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -400 0 0 {name=Rb5 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -430 0 0 {name=l81 sig_type=std_logic lab=inn4}
C {lab_pin.sym} 1300 -370 0 0 {name=l82 sig_type=std_logic lab=inn5}
C {lab_pin.sym} 1280 -400 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -400 0 0 {name=Rb6 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -430 0 0 {name=l84 sig_type=std_logic lab=inn5}
C {lab_pin.sym} 1560 -370 0 0 {name=l85 sig_type=std_logic lab=inn6}
C {lab_pin.sym} 1540 -400 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 -400 0 0 {name=Rb7 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -430 0 0 {name=l87 sig_type=std_logic lab=inn6}
C {lab_pin.sym} 1820 -370 0 0 {name=l88 sig_type=std_logic lab=inn7}
C {lab_pin.sym} 1800 -400 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 -400 0 0 {name=Rb8 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -430 0 0 {name=l90 sig_type=std_logic lab=inn7}
C {lab_pin.sym} 2080 -370 0 0 {name=l91 sig_type=std_logic lab=inn8}
C {lab_pin.sym} 2060 -400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 -400 0 0 {name=Rb9 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2340 -430 0 0 {name=l93 sig_type=std_logic lab=inn8}
C {lab_pin.sym} 2340 -370 0 0 {name=l94 sig_type=std_logic lab=inn9}
C {lab_pin.sym} 2320 -400 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -400 0 0 {name=Rb10 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -430 0 0 {name=l96 sig_type=std_logic lab=inn9}
C {lab_pin.sym} 2600 -370 0 0 {name=l97 sig_type=std_logic lab=inn10}
C {lab_pin.sym} 2580 -400 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=Rb11 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l99 sig_type=std_logic lab=inn10}
C {lab_pin.sym} 0 -170 0 0 {name=l100 sig_type=std_logic lab=inn11}
C {lab_pin.sym} -20 -200 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -200 0 0 {name=Rb12 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 -230 0 0 {name=l102 sig_type=std_logic lab=inn11}
C {lab_pin.sym} 260 -170 0 0 {name=l103 sig_type=std_logic lab=inn12}
C {lab_pin.sym} 240 -200 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -200 0 0 {name=Rb13 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -230 0 0 {name=l105 sig_type=std_logic lab=inn12}
C {lab_pin.sym} 520 -170 0 0 {name=l106 sig_type=std_logic lab=inn13}
C {lab_pin.sym} 500 -200 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 -200 0 0 {name=Rb14 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -230 0 0 {name=l108 sig_type=std_logic lab=inn13}
C {lab_pin.sym} 780 -170 0 0 {name=l109 sig_type=std_logic lab=inn14}
C {lab_pin.sym} 760 -200 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -200 0 0 {name=Rb15 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -230 0 0 {name=l111 sig_type=std_logic lab=inn14}
C {lab_pin.sym} 1040 -170 0 0 {name=l112 sig_type=std_logic lab=inn15}
C {lab_pin.sym} 1020 -200 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -200 0 0 {name=Rb16 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -230 0 0 {name=l114 sig_type=std_logic lab=inn15}
C {lab_pin.sym} 1300 -170 0 0 {name=l115 sig_type=std_logic lab=inn16}
C {lab_pin.sym} 1280 -200 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -200 0 0 {name=Rb17 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -230 0 0 {name=l117 sig_type=std_logic lab=inn16}
C {lab_pin.sym} 1560 -170 0 0 {name=l118 sig_type=std_logic lab=inn17}
C {lab_pin.sym} 1540 -200 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 -200 0 0 {name=Rb18 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -230 0 0 {name=l120 sig_type=std_logic lab=inn17}
C {lab_pin.sym} 1820 -170 0 0 {name=l121 sig_type=std_logic lab=inn18}
C {lab_pin.sym} 1800 -200 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 -200 0 0 {name=Rb19 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -230 0 0 {name=l123 sig_type=std_logic lab=inn18}
C {lab_pin.sym} 2080 -170 0 0 {name=l124 sig_type=std_logic lab=inn19}
C {lab_pin.sym} 2060 -200 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 -200 0 0 {name=Rb20 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2340 -230 0 0 {name=l126 sig_type=std_logic lab=inn19}
C {lab_pin.sym} 2340 -170 0 0 {name=l127 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2320 -200 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -200 0 0 {name=Cb model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 0 {name=l129 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2600 -170 0 0 {name=l130 sig_type=std_logic lab=vout}
