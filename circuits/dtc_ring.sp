* dtc_ring: passes ref to the DTC, or closes the DTC into a pulse ring for the gain calibration
.subckt dtc_ring ref cal dtc_out dtc_in cal_clk vdd vss

* cal complement
Xcalb vss vdd cal calb INVx1_ASAP7_75t_L $ smallest inverter, drives three gate inputs

* reference path, held while cal is high
Xrefn vss vdd ref cal refn NOR2x1_ASAP7_75t_L $ x1, a light load on refbuf and a 3-fin pull-down for a sharp fall
Xpass vss vdd refn qb dtc_in NOR2x1_ASAP7_75t_L $ x1 gives rise and fall under 15 ps into the DTC's 2-fin input

* timed edge back from the DTC, gated by cal
Xoutn vss vdd dtc_out calb outn NOR2x1_ASAP7_75t_L $ one x1 input is all that ref_d gains as load
Xfire vss vdd outn calb fire NOR2x1_ASAP7_75t_L $ smallest NOR, drives the latch and the divider's clock

* Latch: fire clears q (dtc_in falls), set raises it again. While cal is low, set is held
* high, so q stays high and dtc_in follows ref.
Xq vss vdd fire qb q NOR2x1_ASAP7_75t_L $ smallest NOR
Xqb vss vdd set q qb NOR2x1_ASAP7_75t_L $ smallest NOR, also the pass gate's input

* Off-time chain. q high clears every stage at once through the NOR pull-downs, so the
* chain is at rest again before the next fire, even at code 0 at ff. Stages 2 to 16 hang on
* qd rather than q. A falling NOR input charges the floating node of its pull-up stack by an
* amount that depends on how long it was high, and on q that made the period depend on the
* code (doc/failure_dtc_ring_history.rst). qd only has to be low before b1 falls.
Xa1 vss vdd q q a1 NOR2x1_ASAP7_75t_L $ x1, its series pull-up charges the stage load slowly
Ca1 a1 vss {12f*cap_scale} $ 12 fF, small enough to clear at code 0 at ff, and b1 still falls well after qd
Xb1 vss vdd a1 b1 INVx1_ASAP7_75t_L $ smallest inverter, restores the slow edge
Xqn vss vdd q qn INVx1_ASAP7_75t_L $ smallest inverter, buffers q for the stages
Xqd vss vdd qn qd INVx1_ASAP7_75t_L $ two x1 in parallel pull fifteen stage inputs fully low before b1 falls
Xqd2 vss vdd qn qd INVx1_ASAP7_75t_L $ the second of the pair
Xa2 vss vdd qd b1 a2 NOR2x1_ASAP7_75t_L $ as a1
Ca2 a2 vss {10f*cap_scale} $ 10 fF a stage: sixteen stages reset the DTC at code 255 and hold cal_clk under 800 MHz at ff, and the NOR's pull-down clears each within the shortest DTC delay
Xb2 vss vdd a2 b2 INVx1_ASAP7_75t_L $ as b1
Xa3 vss vdd qd b2 a3 NOR2x1_ASAP7_75t_L $ as a1
Ca3 a3 vss {10f*cap_scale} $ as a2
Xb3 vss vdd a3 b3 INVx1_ASAP7_75t_L $ as b1
Xa4 vss vdd qd b3 a4 NOR2x1_ASAP7_75t_L $ as a1
Ca4 a4 vss {10f*cap_scale} $ as a2
Xb4 vss vdd a4 b4 INVx1_ASAP7_75t_L $ as b1
Xa5 vss vdd qd b4 a5 NOR2x1_ASAP7_75t_L $ as a1
Ca5 a5 vss {10f*cap_scale} $ as a2
Xb5 vss vdd a5 b5 INVx1_ASAP7_75t_L $ as b1
Xa6 vss vdd qd b5 a6 NOR2x1_ASAP7_75t_L $ as a1
Ca6 a6 vss {10f*cap_scale} $ as a2
Xb6 vss vdd a6 b6 INVx1_ASAP7_75t_L $ as b1
Xa7 vss vdd qd b6 a7 NOR2x1_ASAP7_75t_L $ as a1
Ca7 a7 vss {10f*cap_scale} $ as a2
Xb7 vss vdd a7 b7 INVx1_ASAP7_75t_L $ as b1
Xa8 vss vdd qd b7 a8 NOR2x1_ASAP7_75t_L $ as a1
Ca8 a8 vss {10f*cap_scale} $ as a2
Xb8 vss vdd a8 b8 INVx1_ASAP7_75t_L $ as b1
Xa9 vss vdd qd b8 a9 NOR2x1_ASAP7_75t_L $ as a1
Ca9 a9 vss {10f*cap_scale} $ as a2
Xb9 vss vdd a9 b9 INVx1_ASAP7_75t_L $ as b1
Xa10 vss vdd qd b9 a10 NOR2x1_ASAP7_75t_L $ as a1
Ca10 a10 vss {10f*cap_scale} $ as a2
Xb10 vss vdd a10 b10 INVx1_ASAP7_75t_L $ as b1
Xa11 vss vdd qd b10 a11 NOR2x1_ASAP7_75t_L $ as a1
Ca11 a11 vss {10f*cap_scale} $ as a2
Xb11 vss vdd a11 b11 INVx1_ASAP7_75t_L $ as b1
Xa12 vss vdd qd b11 a12 NOR2x1_ASAP7_75t_L $ as a1
Ca12 a12 vss {10f*cap_scale} $ as a2
Xb12 vss vdd a12 b12 INVx1_ASAP7_75t_L $ as b1
Xa13 vss vdd qd b12 a13 NOR2x1_ASAP7_75t_L $ as a1
Ca13 a13 vss {10f*cap_scale} $ as a2
Xb13 vss vdd a13 b13 INVx1_ASAP7_75t_L $ as b1
Xa14 vss vdd qd b13 a14 NOR2x1_ASAP7_75t_L $ as a1
Ca14 a14 vss {10f*cap_scale} $ as a2
Xb14 vss vdd a14 b14 INVx1_ASAP7_75t_L $ as b1
Xa15 vss vdd qd b14 a15 NOR2x1_ASAP7_75t_L $ as a1
Ca15 a15 vss {10f*cap_scale} $ as a2
Xb15 vss vdd a15 b15 INVx1_ASAP7_75t_L $ as b1
Xa16 vss vdd qd b15 a16 NOR2x1_ASAP7_75t_L $ as a1
Ca16 a16 vss {10f*cap_scale} $ as a2

* set, forced high while cal is low
Xsetb vss vdd a16 calb setb NOR2x1_ASAP7_75t_L $ smallest NOR
Xset vss vdd setb set INVx1_ASAP7_75t_L $ smallest inverter

* divide by 2 (CAL_DIVIDE), static while cal is low
Xdivide vss vdd fire half half DFFHQNx1_ASAP7_75t_L $ smallest flop of the kit, the one the pfd uses
Xcal_clk vss vdd half cal_clk INVx1_ASAP7_75t_L $ x1 drives the logic's counter clock input

* wire load
Ccalb calb vss {cwire}
Crefn refn vss {cwire}
Coutn outn vss {cwire}
Cfire fire vss {cwire}
Cq q vss {cwire}
Cqb qb vss {cwire}
Cqn qn vss {cwire}
Cqd qd vss {cwire}
Cb1 b1 vss {cwire}
Cb2 b2 vss {cwire}
Cb3 b3 vss {cwire}
Cb4 b4 vss {cwire}
Cb5 b5 vss {cwire}
Cb6 b6 vss {cwire}
Cb7 b7 vss {cwire}
Cb8 b8 vss {cwire}
Cb9 b9 vss {cwire}
Cb10 b10 vss {cwire}
Cb11 b11 vss {cwire}
Cb12 b12 vss {cwire}
Cb13 b13 vss {cwire}
Cb14 b14 vss {cwire}
Cb15 b15 vss {cwire}
Csetb setb vss {cwire}
Cset set vss {cwire}
Chalf half vss {cwire}

.ends dtc_ring
