v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* xschem/pair.sch  pair testbench, typed out by xschem/pair_sch.py
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -600 0 0 0 {name=V1 value=0 savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=p1 lab=in}
C {gnd.sym} -600 30 0 0 {name=l2 lab=GND}
C {vsource.sym} -600 300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 270 0 0 {name=p3 lab=vdd}
C {gnd.sym} -600 330 0 0 {name=l4 lab=GND}
C {nmos_pair_w4_l1.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -10 0 0 {name=p5 lab=nmos_pair_w4_l1_g1}
C {lab_pin.sym} -140 10 0 0 {name=p6 lab=nmos_pair_w4_l1_g2}
C {lab_pin.sym} 140 -10 0 0 {name=p7 lab=nmos_pair_w4_l1_d1}
C {lab_pin.sym} 140 10 0 0 {name=p8 lab=nmos_pair_w4_l1_d2}
C {lab_pin.sym} 0 70 0 0 {name=p9 lab=nmos_pair_w4_l1_s}
C {gnd.sym} 0 -70 0 0 {name=l10 lab=GND}
C {vcvs.sym} -300 300 0 0 {name=Eg1_nmos_pair_w4_l1 value=0.5}
C {lab_pin.sym} -300 270 0 0 {name=p11 lab=nmos_pair_w4_l1_g1}
C {lab_pin.sym} -300 330 0 0 {name=p12 lab=nmos_pair_w4_l1_cm}
C {lab_pin.sym} -340 280 0 0 {name=p13 lab=in}
C {gnd.sym} -340 320 0 0 {name=l14 lab=GND}
C {vcvs.sym} -150 300 0 0 {name=Eg2_nmos_pair_w4_l1 value=-0.5}
C {lab_pin.sym} -150 270 0 0 {name=p15 lab=nmos_pair_w4_l1_g2}
C {lab_pin.sym} -150 330 0 0 {name=p16 lab=nmos_pair_w4_l1_cm}
C {lab_pin.sym} -190 280 0 0 {name=p17 lab=in}
C {gnd.sym} -190 320 0 0 {name=l18 lab=GND}
C {vsource.sym} 0 300 0 0 {name=Vcm_nmos_pair_w4_l1 value=1.65 savecurrent=false}
C {lab_pin.sym} 0 270 0 0 {name=p19 lab=nmos_pair_w4_l1_cm}
C {gnd.sym} 0 330 0 0 {name=l20 lab=GND}
C {vsource.sym} 150 300 0 0 {name=Vd_nmos_pair_w4_l1 value=2.5 savecurrent=false}
C {lab_pin.sym} 150 270 0 0 {name=p21 lab=nmos_pair_w4_l1_dr}
C {gnd.sym} 150 330 0 0 {name=l22 lab=GND}
C {ammeter.sym} 300 300 0 0 {name=Vid1_nmos_pair_w4_l1 savecurrent=false}
C {lab_pin.sym} 300 270 0 0 {name=p23 lab=nmos_pair_w4_l1_dr}
C {lab_pin.sym} 300 330 0 0 {name=p24 lab=nmos_pair_w4_l1_d1}
C {ammeter.sym} 450 300 0 0 {name=Vid2_nmos_pair_w4_l1 savecurrent=false}
C {lab_pin.sym} 450 270 0 0 {name=p25 lab=nmos_pair_w4_l1_dr}
C {lab_pin.sym} 450 330 0 0 {name=p26 lab=nmos_pair_w4_l1_d2}
C {isource.sym} 600 300 0 0 {name=Iss_nmos_pair_w4_l1 value=75u}
C {lab_pin.sym} 600 270 0 0 {name=p27 lab=nmos_pair_w4_l1_s}
C {gnd.sym} 600 330 0 0 {name=l28 lab=GND}
C {nmos_pair_w1p5_l0p45.sym} 1000 0 0 0 {name=x2}
C {lab_pin.sym} 840 -10 0 0 {name=p29 lab=nmos_pair_w1p5_l0p45_g1}
C {lab_pin.sym} 840 10 0 0 {name=p30 lab=nmos_pair_w1p5_l0p45_g2}
C {lab_pin.sym} 1160 -10 0 0 {name=p31 lab=nmos_pair_w1p5_l0p45_d1}
C {lab_pin.sym} 1160 10 0 0 {name=p32 lab=nmos_pair_w1p5_l0p45_d2}
C {lab_pin.sym} 1000 70 0 0 {name=p33 lab=nmos_pair_w1p5_l0p45_s}
C {gnd.sym} 1000 -70 0 0 {name=l34 lab=GND}
C {vcvs.sym} 700 300 0 0 {name=Eg1_nmos_pair_w1p5_l0p45 value=0.5}
C {lab_pin.sym} 700 270 0 0 {name=p35 lab=nmos_pair_w1p5_l0p45_g1}
C {lab_pin.sym} 700 330 0 0 {name=p36 lab=nmos_pair_w1p5_l0p45_cm}
C {lab_pin.sym} 660 280 0 0 {name=p37 lab=in}
C {gnd.sym} 660 320 0 0 {name=l38 lab=GND}
C {vcvs.sym} 850 300 0 0 {name=Eg2_nmos_pair_w1p5_l0p45 value=-0.5}
C {lab_pin.sym} 850 270 0 0 {name=p39 lab=nmos_pair_w1p5_l0p45_g2}
C {lab_pin.sym} 850 330 0 0 {name=p40 lab=nmos_pair_w1p5_l0p45_cm}
C {lab_pin.sym} 810 280 0 0 {name=p41 lab=in}
C {gnd.sym} 810 320 0 0 {name=l42 lab=GND}
C {vsource.sym} 1000 300 0 0 {name=Vcm_nmos_pair_w1p5_l0p45 value=1.65 savecurrent=false}
C {lab_pin.sym} 1000 270 0 0 {name=p43 lab=nmos_pair_w1p5_l0p45_cm}
C {gnd.sym} 1000 330 0 0 {name=l44 lab=GND}
C {vsource.sym} 1150 300 0 0 {name=Vd_nmos_pair_w1p5_l0p45 value=2.5 savecurrent=false}
C {lab_pin.sym} 1150 270 0 0 {name=p45 lab=nmos_pair_w1p5_l0p45_dr}
C {gnd.sym} 1150 330 0 0 {name=l46 lab=GND}
C {ammeter.sym} 1300 300 0 0 {name=Vid1_nmos_pair_w1p5_l0p45 savecurrent=false}
C {lab_pin.sym} 1300 270 0 0 {name=p47 lab=nmos_pair_w1p5_l0p45_dr}
C {lab_pin.sym} 1300 330 0 0 {name=p48 lab=nmos_pair_w1p5_l0p45_d1}
C {ammeter.sym} 1450 300 0 0 {name=Vid2_nmos_pair_w1p5_l0p45 savecurrent=false}
C {lab_pin.sym} 1450 270 0 0 {name=p49 lab=nmos_pair_w1p5_l0p45_dr}
C {lab_pin.sym} 1450 330 0 0 {name=p50 lab=nmos_pair_w1p5_l0p45_d2}
C {isource.sym} 1600 300 0 0 {name=Iss_nmos_pair_w1p5_l0p45 value=27.5u}
C {lab_pin.sym} 1600 270 0 0 {name=p51 lab=nmos_pair_w1p5_l0p45_s}
C {gnd.sym} 1600 330 0 0 {name=l52 lab=GND}
C {nmos_pair_w2_l2_interdigitated.sym} 2000 0 0 0 {name=x3}
C {lab_pin.sym} 1790 -10 0 0 {name=p53 lab=nmos_pair_w2_l2_interdigitated_g1}
C {lab_pin.sym} 1790 10 0 0 {name=p54 lab=nmos_pair_w2_l2_interdigitated_g2}
C {lab_pin.sym} 2210 -10 0 0 {name=p55 lab=nmos_pair_w2_l2_interdigitated_d1}
C {lab_pin.sym} 2210 10 0 0 {name=p56 lab=nmos_pair_w2_l2_interdigitated_d2}
C {lab_pin.sym} 2000 70 0 0 {name=p57 lab=nmos_pair_w2_l2_interdigitated_s}
C {gnd.sym} 2000 -70 0 0 {name=l58 lab=GND}
C {vcvs.sym} 1700 300 0 0 {name=Eg1_nmos_pair_w2_l2_interdigitated value=0.5}
C {lab_pin.sym} 1700 270 0 0 {name=p59 lab=nmos_pair_w2_l2_interdigitated_g1}
C {lab_pin.sym} 1700 330 0 0 {name=p60 lab=nmos_pair_w2_l2_interdigitated_cm}
C {lab_pin.sym} 1660 280 0 0 {name=p61 lab=in}
C {gnd.sym} 1660 320 0 0 {name=l62 lab=GND}
C {vcvs.sym} 1850 300 0 0 {name=Eg2_nmos_pair_w2_l2_interdigitated value=-0.5}
C {lab_pin.sym} 1850 270 0 0 {name=p63 lab=nmos_pair_w2_l2_interdigitated_g2}
C {lab_pin.sym} 1850 330 0 0 {name=p64 lab=nmos_pair_w2_l2_interdigitated_cm}
C {lab_pin.sym} 1810 280 0 0 {name=p65 lab=in}
C {gnd.sym} 1810 320 0 0 {name=l66 lab=GND}
C {vsource.sym} 2000 300 0 0 {name=Vcm_nmos_pair_w2_l2_interdigitated value=1.65 savecurrent=false}
C {lab_pin.sym} 2000 270 0 0 {name=p67 lab=nmos_pair_w2_l2_interdigitated_cm}
C {gnd.sym} 2000 330 0 0 {name=l68 lab=GND}
C {vsource.sym} 2150 300 0 0 {name=Vd_nmos_pair_w2_l2_interdigitated value=2.5 savecurrent=false}
C {lab_pin.sym} 2150 270 0 0 {name=p69 lab=nmos_pair_w2_l2_interdigitated_dr}
C {gnd.sym} 2150 330 0 0 {name=l70 lab=GND}
C {ammeter.sym} 2300 300 0 0 {name=Vid1_nmos_pair_w2_l2_interdigitated savecurrent=false}
C {lab_pin.sym} 2300 270 0 0 {name=p71 lab=nmos_pair_w2_l2_interdigitated_dr}
C {lab_pin.sym} 2300 330 0 0 {name=p72 lab=nmos_pair_w2_l2_interdigitated_d1}
C {ammeter.sym} 2450 300 0 0 {name=Vid2_nmos_pair_w2_l2_interdigitated savecurrent=false}
C {lab_pin.sym} 2450 270 0 0 {name=p73 lab=nmos_pair_w2_l2_interdigitated_dr}
C {lab_pin.sym} 2450 330 0 0 {name=p74 lab=nmos_pair_w2_l2_interdigitated_d2}
C {isource.sym} 2600 300 0 0 {name=Iss_nmos_pair_w2_l2_interdigitated value=30u}
C {lab_pin.sym} 2600 270 0 0 {name=p75 lab=nmos_pair_w2_l2_interdigitated_s}
C {gnd.sym} 2600 330 0 0 {name=l76 lab=GND}
C {pmos_pair_w3_l1.sym} 3000 0 0 0 {name=x4}
C {lab_pin.sym} 2860 -10 0 0 {name=p77 lab=pmos_pair_w3_l1_g1}
C {lab_pin.sym} 2860 10 0 0 {name=p78 lab=pmos_pair_w3_l1_g2}
C {lab_pin.sym} 3140 -10 0 0 {name=p79 lab=pmos_pair_w3_l1_d1}
C {lab_pin.sym} 3140 10 0 0 {name=p80 lab=pmos_pair_w3_l1_d2}
C {lab_pin.sym} 3000 70 0 0 {name=p81 lab=pmos_pair_w3_l1_s}
C {lab_pin.sym} 3000 -70 0 0 {name=p82 lab=vdd}
C {vcvs.sym} 2700 300 0 0 {name=Eg1_pmos_pair_w3_l1 value=-0.5}
C {lab_pin.sym} 2700 270 0 0 {name=p83 lab=pmos_pair_w3_l1_g1}
C {lab_pin.sym} 2700 330 0 0 {name=p84 lab=pmos_pair_w3_l1_cm}
C {lab_pin.sym} 2660 280 0 0 {name=p85 lab=in}
C {gnd.sym} 2660 320 0 0 {name=l86 lab=GND}
C {vcvs.sym} 2850 300 0 0 {name=Eg2_pmos_pair_w3_l1 value=0.5}
C {lab_pin.sym} 2850 270 0 0 {name=p87 lab=pmos_pair_w3_l1_g2}
C {lab_pin.sym} 2850 330 0 0 {name=p88 lab=pmos_pair_w3_l1_cm}
C {lab_pin.sym} 2810 280 0 0 {name=p89 lab=in}
C {gnd.sym} 2810 320 0 0 {name=l90 lab=GND}
C {vsource.sym} 3000 300 0 0 {name=Vcm_pmos_pair_w3_l1 value=1.65 savecurrent=false}
C {lab_pin.sym} 3000 270 0 0 {name=p91 lab=pmos_pair_w3_l1_cm}
C {gnd.sym} 3000 330 0 0 {name=l92 lab=GND}
C {vsource.sym} 3150 300 0 0 {name=Vd_pmos_pair_w3_l1 value=0.8 savecurrent=false}
C {lab_pin.sym} 3150 270 0 0 {name=p93 lab=pmos_pair_w3_l1_dr}
C {gnd.sym} 3150 330 0 0 {name=l94 lab=GND}
C {ammeter.sym} 3300 300 0 0 {name=Vid1_pmos_pair_w3_l1 savecurrent=false}
C {lab_pin.sym} 3300 270 0 0 {name=p95 lab=pmos_pair_w3_l1_d1}
C {lab_pin.sym} 3300 330 0 0 {name=p96 lab=pmos_pair_w3_l1_dr}
C {ammeter.sym} 3450 300 0 0 {name=Vid2_pmos_pair_w3_l1 savecurrent=false}
C {lab_pin.sym} 3450 270 0 0 {name=p97 lab=pmos_pair_w3_l1_d2}
C {lab_pin.sym} 3450 330 0 0 {name=p98 lab=pmos_pair_w3_l1_dr}
C {isource.sym} 3600 300 0 0 {name=Iss_pmos_pair_w3_l1 value=15u}
C {lab_pin.sym} 3600 270 0 0 {name=p99 lab=vdd}
C {lab_pin.sym} 3600 330 0 0 {name=p100 lab=pmos_pair_w3_l1_s}
C {pmos_pair_w3_l1_ring.sym} 4000 0 0 0 {name=x5}
C {lab_pin.sym} 3840 -10 0 0 {name=p101 lab=pmos_pair_w3_l1_ring_g1}
C {lab_pin.sym} 3840 10 0 0 {name=p102 lab=pmos_pair_w3_l1_ring_g2}
C {lab_pin.sym} 4160 -10 0 0 {name=p103 lab=pmos_pair_w3_l1_ring_d1}
C {lab_pin.sym} 4160 10 0 0 {name=p104 lab=pmos_pair_w3_l1_ring_d2}
C {lab_pin.sym} 4000 70 0 0 {name=p105 lab=pmos_pair_w3_l1_ring_s}
C {lab_pin.sym} 4000 -70 0 0 {name=p106 lab=vdd}
C {vcvs.sym} 3700 300 0 0 {name=Eg1_pmos_pair_w3_l1_ring value=-0.5}
C {lab_pin.sym} 3700 270 0 0 {name=p107 lab=pmos_pair_w3_l1_ring_g1}
C {lab_pin.sym} 3700 330 0 0 {name=p108 lab=pmos_pair_w3_l1_ring_cm}
C {lab_pin.sym} 3660 280 0 0 {name=p109 lab=in}
C {gnd.sym} 3660 320 0 0 {name=l110 lab=GND}
C {vcvs.sym} 3850 300 0 0 {name=Eg2_pmos_pair_w3_l1_ring value=0.5}
C {lab_pin.sym} 3850 270 0 0 {name=p111 lab=pmos_pair_w3_l1_ring_g2}
C {lab_pin.sym} 3850 330 0 0 {name=p112 lab=pmos_pair_w3_l1_ring_cm}
C {lab_pin.sym} 3810 280 0 0 {name=p113 lab=in}
C {gnd.sym} 3810 320 0 0 {name=l114 lab=GND}
C {vsource.sym} 4000 300 0 0 {name=Vcm_pmos_pair_w3_l1_ring value=1.65 savecurrent=false}
C {lab_pin.sym} 4000 270 0 0 {name=p115 lab=pmos_pair_w3_l1_ring_cm}
C {gnd.sym} 4000 330 0 0 {name=l116 lab=GND}
C {vsource.sym} 4150 300 0 0 {name=Vd_pmos_pair_w3_l1_ring value=0.8 savecurrent=false}
C {lab_pin.sym} 4150 270 0 0 {name=p117 lab=pmos_pair_w3_l1_ring_dr}
C {gnd.sym} 4150 330 0 0 {name=l118 lab=GND}
C {ammeter.sym} 4300 300 0 0 {name=Vid1_pmos_pair_w3_l1_ring savecurrent=false}
C {lab_pin.sym} 4300 270 0 0 {name=p119 lab=pmos_pair_w3_l1_ring_d1}
C {lab_pin.sym} 4300 330 0 0 {name=p120 lab=pmos_pair_w3_l1_ring_dr}
C {ammeter.sym} 4450 300 0 0 {name=Vid2_pmos_pair_w3_l1_ring savecurrent=false}
C {lab_pin.sym} 4450 270 0 0 {name=p121 lab=pmos_pair_w3_l1_ring_d2}
C {lab_pin.sym} 4450 330 0 0 {name=p122 lab=pmos_pair_w3_l1_ring_dr}
C {isource.sym} 4600 300 0 0 {name=Iss_pmos_pair_w3_l1_ring value=15u}
C {lab_pin.sym} 4600 270 0 0 {name=p123 lab=vdd}
C {lab_pin.sym} 4600 330 0 0 {name=p124 lab=pmos_pair_w3_l1_ring_s}
C {pmos_pair_w2_f3.sym} 5000 0 0 0 {name=x6}
C {lab_pin.sym} 4860 -10 0 0 {name=p125 lab=pmos_pair_w2_f3_g1}
C {lab_pin.sym} 4860 10 0 0 {name=p126 lab=pmos_pair_w2_f3_g2}
C {lab_pin.sym} 5140 -10 0 0 {name=p127 lab=pmos_pair_w2_f3_d1}
C {lab_pin.sym} 5140 10 0 0 {name=p128 lab=pmos_pair_w2_f3_d2}
C {lab_pin.sym} 5000 70 0 0 {name=p129 lab=pmos_pair_w2_f3_s}
C {lab_pin.sym} 5000 -70 0 0 {name=p130 lab=vdd}
C {vcvs.sym} 4700 300 0 0 {name=Eg1_pmos_pair_w2_f3 value=-0.5}
C {lab_pin.sym} 4700 270 0 0 {name=p131 lab=pmos_pair_w2_f3_g1}
C {lab_pin.sym} 4700 330 0 0 {name=p132 lab=pmos_pair_w2_f3_cm}
C {lab_pin.sym} 4660 280 0 0 {name=p133 lab=in}
C {gnd.sym} 4660 320 0 0 {name=l134 lab=GND}
C {vcvs.sym} 4850 300 0 0 {name=Eg2_pmos_pair_w2_f3 value=0.5}
C {lab_pin.sym} 4850 270 0 0 {name=p135 lab=pmos_pair_w2_f3_g2}
C {lab_pin.sym} 4850 330 0 0 {name=p136 lab=pmos_pair_w2_f3_cm}
C {lab_pin.sym} 4810 280 0 0 {name=p137 lab=in}
C {gnd.sym} 4810 320 0 0 {name=l138 lab=GND}
C {vsource.sym} 5000 300 0 0 {name=Vcm_pmos_pair_w2_f3 value=1.65 savecurrent=false}
C {lab_pin.sym} 5000 270 0 0 {name=p139 lab=pmos_pair_w2_f3_cm}
C {gnd.sym} 5000 330 0 0 {name=l140 lab=GND}
C {vsource.sym} 5150 300 0 0 {name=Vd_pmos_pair_w2_f3 value=0.8 savecurrent=false}
C {lab_pin.sym} 5150 270 0 0 {name=p141 lab=pmos_pair_w2_f3_dr}
C {gnd.sym} 5150 330 0 0 {name=l142 lab=GND}
C {ammeter.sym} 5300 300 0 0 {name=Vid1_pmos_pair_w2_f3 savecurrent=false}
C {lab_pin.sym} 5300 270 0 0 {name=p143 lab=pmos_pair_w2_f3_d1}
C {lab_pin.sym} 5300 330 0 0 {name=p144 lab=pmos_pair_w2_f3_dr}
C {ammeter.sym} 5450 300 0 0 {name=Vid2_pmos_pair_w2_f3 savecurrent=false}
C {lab_pin.sym} 5450 270 0 0 {name=p145 lab=pmos_pair_w2_f3_d2}
C {lab_pin.sym} 5450 330 0 0 {name=p146 lab=pmos_pair_w2_f3_dr}
C {isource.sym} 5600 300 0 0 {name=Iss_pmos_pair_w2_f3 value=15u}
C {lab_pin.sym} 5600 270 0 0 {name=p147 lab=vdd}
C {lab_pin.sym} 5600 330 0 0 {name=p148 lab=pmos_pair_w2_f3_s}
C {code_shown.sym} -600 -600 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------
* xschem/pair.spice  netlisted by xschem from xschem/pair.sch
* ----------------------------------------------------------------------"}
C {code_shown.sym} -600 600 0 0 {name=commands only_toplevel=false value=".lib cornerMOShv.lib mos_tt
.param vdd=3.3
.control
set num_threads=1
dc V1 -0.5 0.5 1m
let diff_nmos_pair_w4_l1 = i(vid1_nmos_pair_w4_l1) - i(vid2_nmos_pair_w4_l1)
let sum_nmos_pair_w4_l1 = i(vid1_nmos_pair_w4_l1) + i(vid2_nmos_pair_w4_l1)
let diff_nmos_pair_w1p5_l0p45 = i(vid1_nmos_pair_w1p5_l0p45) - i(vid2_nmos_pair_w1p5_l0p45)
let sum_nmos_pair_w1p5_l0p45 = i(vid1_nmos_pair_w1p5_l0p45) + i(vid2_nmos_pair_w1p5_l0p45)
let diff_nmos_pair_w2_l2_interdigitated = i(vid1_nmos_pair_w2_l2_interdigitated) - i(vid2_nmos_pair_w2_l2_interdigitated)
let sum_nmos_pair_w2_l2_interdigitated = i(vid1_nmos_pair_w2_l2_interdigitated) + i(vid2_nmos_pair_w2_l2_interdigitated)
let diff_pmos_pair_w3_l1 = i(vid1_pmos_pair_w3_l1) - i(vid2_pmos_pair_w3_l1)
let sum_pmos_pair_w3_l1 = i(vid1_pmos_pair_w3_l1) + i(vid2_pmos_pair_w3_l1)
let diff_pmos_pair_w3_l1_ring = i(vid1_pmos_pair_w3_l1_ring) - i(vid2_pmos_pair_w3_l1_ring)
let sum_pmos_pair_w3_l1_ring = i(vid1_pmos_pair_w3_l1_ring) + i(vid2_pmos_pair_w3_l1_ring)
let diff_pmos_pair_w2_f3 = i(vid1_pmos_pair_w2_f3) - i(vid2_pmos_pair_w2_f3)
let sum_pmos_pair_w2_f3 = i(vid1_pmos_pair_w2_f3) + i(vid2_pmos_pair_w2_f3)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pair.data diff_nmos_pair_w4_l1 sum_nmos_pair_w4_l1 diff_nmos_pair_w1p5_l0p45 sum_nmos_pair_w1p5_l0p45 diff_nmos_pair_w2_l2_interdigitated sum_nmos_pair_w2_l2_interdigitated diff_pmos_pair_w3_l1 sum_pmos_pair_w3_l1 diff_pmos_pair_w3_l1_ring sum_pmos_pair_w3_l1_ring diff_pmos_pair_w2_f3 sum_pmos_pair_w2_f3
.endc"}
