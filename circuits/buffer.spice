* ==============================================================================
* buffer.spice    PMOS source follower for the next stage
* ==============================================================================

.subckt buffer in out vbp vdd vss

* current source: one tail unit, 25 nA
xms_1 out vbp ms_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=18.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xms_2 ms_1 vbp ms_2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=18.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xms_3 ms_2 vbp ms_3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=18.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xms_4 ms_3 vbp ms_4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=18.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xms_5 ms_4 vbp ms_5 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=18.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xms_6 ms_5 vbp ms_6 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=18.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xms_7 ms_6 vbp ms_7 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=18.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xms_8 ms_7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=18.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* follower: own n-well tied to OUT, so no body effect on the gain
xmf vss in out out sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads, estimated
cw_in in vss 5f
cw_out out vss 10f

.ends buffer
