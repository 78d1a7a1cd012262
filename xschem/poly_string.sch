v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {60 segments of sky130_fd_pr__res_xhigh_po, 0.35 um by 58.75 um, in series from p to n, tap t10 after 10 segments} -120 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=R1 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 0 0 0 {name=R2 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l4 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 160 30 0 0 {name=l5 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 0 0 0 {name=R3 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 320 30 0 0 {name=l8 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 300 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 0 0 0 {name=R4 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l10 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 480 30 0 0 {name=l11 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 460 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 0 0 0 {name=R5 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l13 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 640 30 0 0 {name=l14 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 620 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 0 0 0 {name=R6 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l16 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 800 30 0 0 {name=l17 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 0 0 0 {name=R7 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l19 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 960 30 0 0 {name=l20 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 940 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 0 0 0 {name=R8 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l22 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l23 sig_type=std_logic lab=s8}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 0 0 0 {name=R9 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l25 sig_type=std_logic lab=s8}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l26 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 0 0 0 {name=R10 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l28 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l29 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=R11 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l31 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 0 230 0 0 {name=l32 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} -20 200 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 200 0 0 {name=R12 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 170 0 0 {name=l34 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 160 230 0 0 {name=l35 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} 140 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 200 0 0 {name=R13 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l37 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} 320 230 0 0 {name=l38 sig_type=std_logic lab=s13}
C {devices/lab_pin.sym} 300 200 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 200 0 0 {name=R14 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 170 0 0 {name=l40 sig_type=std_logic lab=s13}
C {devices/lab_pin.sym} 480 230 0 0 {name=l41 sig_type=std_logic lab=s14}
C {devices/lab_pin.sym} 460 200 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 200 0 0 {name=R15 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 170 0 0 {name=l43 sig_type=std_logic lab=s14}
C {devices/lab_pin.sym} 640 230 0 0 {name=l44 sig_type=std_logic lab=s15}
C {devices/lab_pin.sym} 620 200 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 200 0 0 {name=R16 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l46 sig_type=std_logic lab=s15}
C {devices/lab_pin.sym} 800 230 0 0 {name=l47 sig_type=std_logic lab=s16}
C {devices/lab_pin.sym} 780 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 200 0 0 {name=R17 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 170 0 0 {name=l49 sig_type=std_logic lab=s16}
C {devices/lab_pin.sym} 960 230 0 0 {name=l50 sig_type=std_logic lab=s17}
C {devices/lab_pin.sym} 940 200 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 200 0 0 {name=R18 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l52 sig_type=std_logic lab=s17}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l53 sig_type=std_logic lab=s18}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 200 0 0 {name=R19 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l55 sig_type=std_logic lab=s18}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l56 sig_type=std_logic lab=s19}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 200 0 0 {name=R20 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l58 sig_type=std_logic lab=s19}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l59 sig_type=std_logic lab=s20}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=R21 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l61 sig_type=std_logic lab=s20}
C {devices/lab_pin.sym} 0 430 0 0 {name=l62 sig_type=std_logic lab=s21}
C {devices/lab_pin.sym} -20 400 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 400 0 0 {name=R22 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 370 0 0 {name=l64 sig_type=std_logic lab=s21}
C {devices/lab_pin.sym} 160 430 0 0 {name=l65 sig_type=std_logic lab=s22}
C {devices/lab_pin.sym} 140 400 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 400 0 0 {name=R23 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l67 sig_type=std_logic lab=s22}
C {devices/lab_pin.sym} 320 430 0 0 {name=l68 sig_type=std_logic lab=s23}
C {devices/lab_pin.sym} 300 400 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 400 0 0 {name=R24 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 370 0 0 {name=l70 sig_type=std_logic lab=s23}
C {devices/lab_pin.sym} 480 430 0 0 {name=l71 sig_type=std_logic lab=s24}
C {devices/lab_pin.sym} 460 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 400 0 0 {name=R25 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 370 0 0 {name=l73 sig_type=std_logic lab=s24}
C {devices/lab_pin.sym} 640 430 0 0 {name=l74 sig_type=std_logic lab=s25}
C {devices/lab_pin.sym} 620 400 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 400 0 0 {name=R26 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l76 sig_type=std_logic lab=s25}
C {devices/lab_pin.sym} 800 430 0 0 {name=l77 sig_type=std_logic lab=s26}
C {devices/lab_pin.sym} 780 400 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 400 0 0 {name=R27 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 370 0 0 {name=l79 sig_type=std_logic lab=s26}
C {devices/lab_pin.sym} 960 430 0 0 {name=l80 sig_type=std_logic lab=s27}
C {devices/lab_pin.sym} 940 400 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 400 0 0 {name=R28 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l82 sig_type=std_logic lab=s27}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l83 sig_type=std_logic lab=s28}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 400 0 0 {name=R29 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l85 sig_type=std_logic lab=s28}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l86 sig_type=std_logic lab=s29}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 400 0 0 {name=R30 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l88 sig_type=std_logic lab=s29}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l89 sig_type=std_logic lab=s30}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 600 0 0 {name=R31 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l91 sig_type=std_logic lab=s30}
C {devices/lab_pin.sym} 0 630 0 0 {name=l92 sig_type=std_logic lab=s31}
C {devices/lab_pin.sym} -20 600 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 600 0 0 {name=R32 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 570 0 0 {name=l94 sig_type=std_logic lab=s31}
C {devices/lab_pin.sym} 160 630 0 0 {name=l95 sig_type=std_logic lab=s32}
C {devices/lab_pin.sym} 140 600 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 600 0 0 {name=R33 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l97 sig_type=std_logic lab=s32}
C {devices/lab_pin.sym} 320 630 0 0 {name=l98 sig_type=std_logic lab=s33}
C {devices/lab_pin.sym} 300 600 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 600 0 0 {name=R34 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 570 0 0 {name=l100 sig_type=std_logic lab=s33}
C {devices/lab_pin.sym} 480 630 0 0 {name=l101 sig_type=std_logic lab=s34}
C {devices/lab_pin.sym} 460 600 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 600 0 0 {name=R35 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 570 0 0 {name=l103 sig_type=std_logic lab=s34}
C {devices/lab_pin.sym} 640 630 0 0 {name=l104 sig_type=std_logic lab=s35}
C {devices/lab_pin.sym} 620 600 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 600 0 0 {name=R36 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l106 sig_type=std_logic lab=s35}
C {devices/lab_pin.sym} 800 630 0 0 {name=l107 sig_type=std_logic lab=s36}
C {devices/lab_pin.sym} 780 600 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 600 0 0 {name=R37 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 570 0 0 {name=l109 sig_type=std_logic lab=s36}
C {devices/lab_pin.sym} 960 630 0 0 {name=l110 sig_type=std_logic lab=s37}
C {devices/lab_pin.sym} 940 600 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 600 0 0 {name=R38 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l112 sig_type=std_logic lab=s37}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l113 sig_type=std_logic lab=s38}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 600 0 0 {name=R39 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l115 sig_type=std_logic lab=s38}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l116 sig_type=std_logic lab=s39}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 600 0 0 {name=R40 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l118 sig_type=std_logic lab=s39}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l119 sig_type=std_logic lab=s40}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 800 0 0 {name=R41 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l121 sig_type=std_logic lab=s40}
C {devices/lab_pin.sym} 0 830 0 0 {name=l122 sig_type=std_logic lab=s41}
C {devices/lab_pin.sym} -20 800 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 800 0 0 {name=R42 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 770 0 0 {name=l124 sig_type=std_logic lab=s41}
C {devices/lab_pin.sym} 160 830 0 0 {name=l125 sig_type=std_logic lab=s42}
C {devices/lab_pin.sym} 140 800 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 800 0 0 {name=R43 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 770 0 0 {name=l127 sig_type=std_logic lab=s42}
C {devices/lab_pin.sym} 320 830 0 0 {name=l128 sig_type=std_logic lab=s43}
C {devices/lab_pin.sym} 300 800 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 800 0 0 {name=R44 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 770 0 0 {name=l130 sig_type=std_logic lab=s43}
C {devices/lab_pin.sym} 480 830 0 0 {name=l131 sig_type=std_logic lab=s44}
C {devices/lab_pin.sym} 460 800 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 800 0 0 {name=R45 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 770 0 0 {name=l133 sig_type=std_logic lab=s44}
C {devices/lab_pin.sym} 640 830 0 0 {name=l134 sig_type=std_logic lab=s45}
C {devices/lab_pin.sym} 620 800 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 800 0 0 {name=R46 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l136 sig_type=std_logic lab=s45}
C {devices/lab_pin.sym} 800 830 0 0 {name=l137 sig_type=std_logic lab=s46}
C {devices/lab_pin.sym} 780 800 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 800 0 0 {name=R47 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 770 0 0 {name=l139 sig_type=std_logic lab=s46}
C {devices/lab_pin.sym} 960 830 0 0 {name=l140 sig_type=std_logic lab=s47}
C {devices/lab_pin.sym} 940 800 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 800 0 0 {name=R48 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l142 sig_type=std_logic lab=s47}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l143 sig_type=std_logic lab=s48}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 800 0 0 {name=R49 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l145 sig_type=std_logic lab=s48}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l146 sig_type=std_logic lab=s49}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 800 0 0 {name=R50 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 770 0 0 {name=l148 sig_type=std_logic lab=s49}
C {devices/lab_pin.sym} 1440 830 0 0 {name=l149 sig_type=std_logic lab=s50}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1000 0 0 {name=R51 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l151 sig_type=std_logic lab=s50}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l152 sig_type=std_logic lab=s51}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 1000 0 0 {name=R52 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 970 0 0 {name=l154 sig_type=std_logic lab=s51}
C {devices/lab_pin.sym} 160 1030 0 0 {name=l155 sig_type=std_logic lab=s52}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 1000 0 0 {name=R53 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 970 0 0 {name=l157 sig_type=std_logic lab=s52}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l158 sig_type=std_logic lab=s53}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1000 0 0 {name=R54 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 970 0 0 {name=l160 sig_type=std_logic lab=s53}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l161 sig_type=std_logic lab=s54}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 1000 0 0 {name=R55 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 970 0 0 {name=l163 sig_type=std_logic lab=s54}
C {devices/lab_pin.sym} 640 1030 0 0 {name=l164 sig_type=std_logic lab=s55}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1000 0 0 {name=R56 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l166 sig_type=std_logic lab=s55}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l167 sig_type=std_logic lab=s56}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 1000 0 0 {name=R57 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 970 0 0 {name=l169 sig_type=std_logic lab=s56}
C {devices/lab_pin.sym} 960 1030 0 0 {name=l170 sig_type=std_logic lab=s57}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 1000 0 0 {name=R58 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 970 0 0 {name=l172 sig_type=std_logic lab=s57}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l173 sig_type=std_logic lab=s58}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 1000 0 0 {name=R59 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 970 0 0 {name=l175 sig_type=std_logic lab=s58}
C {devices/lab_pin.sym} 1280 1030 0 0 {name=l176 sig_type=std_logic lab=s59}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 1000 0 0 {name=R60 L=58.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 970 0 0 {name=l178 sig_type=std_logic lab=s59}
C {devices/lab_pin.sym} 1440 1030 0 0 {name=l179 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -200 -320 0 1 {name=p1 lab=p}
C {devices/iopin.sym} -200 -260 0 1 {name=p2 lab=n}
C {devices/iopin.sym} -200 -200 0 1 {name=p3 lab=t10}
C {devices/iopin.sym} -200 -140 0 1 {name=p4 lab=vss}
