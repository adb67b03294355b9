EKV fit sweep of the ciegm device stacks
* ==============================================================================
* ekv_fit.spice    gm/ID sweep of the ciegm device stacks
* ==============================================================================

* The deck is run from a folder that holds $PDK_ROOT/sky130A/libs.tech/combined/spinit
* as .spiceinit, and it writes ekv_fit.dat there. Each device type is swept as
* the series stack it is built of, so the fitted Is per square belongs to the
* stack as a whole and includes the loss between segments.
*
* The input stack sits in an n-well on its own source, as M1 and M2 do in the
* ota. Two more copies hold the gate and the well and move the source 5 mV
* up and down, so the difference of their currents gives gms for the body
* factor gms/gm.

.option num_threads=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* ------------------------------------------------------------------------------
* Stacks
* ------------------------------------------------------------------------------

.subckt input_stack d g s b
xs1  n1  g s   b sky130_fd_pr__pfet_01v8_lvt w=1.50 l=20.00 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2  n2  g n1  b sky130_fd_pr__pfet_01v8_lvt w=1.50 l=20.00 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs3  n3  g n2  b sky130_fd_pr__pfet_01v8_lvt w=1.50 l=20.00 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs4  d   g n3  b sky130_fd_pr__pfet_01v8_lvt w=1.50 l=20.00 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

.subckt tail_stack d g s b
xs1  n1  g s   b sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2  n2  g n1  b sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs3  n3  g n2  b sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs4  n4  g n3  b sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs5  n5  g n4  b sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs6  n6  g n5  b sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs7  n7  g n6  b sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs8  d   g n7  b sky130_fd_pr__pfet_01v8 w=0.84 l=18.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

* The mirror diodes are drawn as their full series stacks
.subckt nmos_diode_stack d g s b
xs1  n1  g s   b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs2  n2  g n1  b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs3  n3  g n2  b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs4  n4  g n3  b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs5  n5  g n4  b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs6  n6  g n5  b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs7  n7  g n6  b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs8  n8  g n7  b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs9  n9  g n8  b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs10 n10 g n9  b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs11 n11 g n10 b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs12 n12 g n11 b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs13 n13 g n12 b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs14 d   g n13 b sky130_fd_pr__nfet_01v8_lvt w=0.76 l=14.16 ad=0.220 as=0.220 pd=2.10 ps=2.10
.ends

.subckt pmos_diode_stack d g s b
xs1  n1  g s   b sky130_fd_pr__pfet_01v8 w=0.76 l=19.11 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs2  n2  g n1  b sky130_fd_pr__pfet_01v8 w=0.76 l=19.11 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs3  n3  g n2  b sky130_fd_pr__pfet_01v8 w=0.76 l=19.11 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs4  n4  g n3  b sky130_fd_pr__pfet_01v8 w=0.76 l=19.11 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs5  n5  g n4  b sky130_fd_pr__pfet_01v8 w=0.76 l=19.11 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs6  n6  g n5  b sky130_fd_pr__pfet_01v8 w=0.76 l=19.11 ad=0.220 as=0.220 pd=2.10 ps=2.10
xs7  d   g n6  b sky130_fd_pr__pfet_01v8 w=0.76 l=19.11 ad=0.220 as=0.220 pd=2.10 ps=2.10
.ends

* ------------------------------------------------------------------------------
* Supplies and gate drive
* ------------------------------------------------------------------------------

* vov is the swept gate drive magnitude. PMOS gates sit vov below their source.
vov   ov    0  0
vdd   vdd   0  1.8
vsrc  src   0  1.65
vsup  srcu  0  1.655
vsdn  srcd  0  1.645
egw   gwell 0  vol='1.8 - v(ov)'
egs   gsrc  0  vol='1.65 - v(ov)'
egn   gn    0  vol='v(ov)'

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

* Input stack with its well on its source, and the two copies for gms
vdis  dis 0 0.6
xins  dis gsrc src src input_stack

vdiu  diu 0 0.6
xinu  diu gsrc srcu src input_stack

vdid  did 0 0.6
xind  did gsrc srcd src input_stack

vdt   dt 0 0.6
xtail dt gwell vdd vdd tail_stack

vdp   dp 0 0.6
xpm   dp gwell vdd vdd pmos_diode_stack

vdn   dn 0 0.6
xnm   dn gn 0 0 nmos_diode_stack

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.dc vov 0 1.8 0.002
.control
run
wrdata ekv_fit.dat i(vdis) i(vdt) i(vdp) i(vdn) i(vdiu) i(vdid)
.endc
.end
