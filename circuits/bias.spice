* ==============================================================================
* bias.spice    Reference diode dividing IREF into tail units
* ==============================================================================

.subckt bias iref vdd

* reference diode: 4 tail units at 25 nA each, so I0 = IREF/4 exactly
xmr1_1 iref iref mr1_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr1_2 mr1_1 iref mr1_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr1_3 mr1_2 iref mr1_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr1_4 mr1_3 iref mr1_4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr1_5 mr1_4 iref mr1_5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr1_6 mr1_5 iref mr1_6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr1_7 mr1_6 iref mr1_7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr1_8 mr1_7 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u

xmr2_1 iref iref mr2_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr2_2 mr2_1 iref mr2_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr2_3 mr2_2 iref mr2_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr2_4 mr2_3 iref mr2_4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr2_5 mr2_4 iref mr2_5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr2_6 mr2_5 iref mr2_6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr2_7 mr2_6 iref mr2_7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr2_8 mr2_7 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u

xmr3_1 iref iref mr3_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr3_2 mr3_1 iref mr3_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr3_3 mr3_2 iref mr3_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr3_4 mr3_3 iref mr3_4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr3_5 mr3_4 iref mr3_5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr3_6 mr3_5 iref mr3_6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr3_7 mr3_6 iref mr3_7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr3_8 mr3_7 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u

xmr4_1 iref iref mr4_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr4_2 mr4_1 iref mr4_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr4_3 mr4_2 iref mr4_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr4_4 mr4_3 iref mr4_4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr4_5 mr4_4 iref mr4_5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr4_6 mr4_5 iref mr4_6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr4_7 mr4_6 iref mr4_7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmr4_8 mr4_7 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u

* end dummies, off
xmd1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u
xmd2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.2436p as=0.2436p pd=2.26u ps=2.26u

* wire load, estimated: VBP runs to every tail
cw_iref iref vdd 60f

.ends bias
