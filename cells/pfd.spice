.subckt pfd ref vco en up upb dn dnb vdd vss

* INPUT BUFFERS
* The counter hangs on its own vco branch, and ref carries a matching dummy,
* so both detector flops are clocked with equal delay.
xref1 ref refx vdd vss pfd_inv
xref2 refx refi vdd vss pfd_inv
xref3 refx refload vdd vss pfd_inv
xvco1 vco vcox vdd vss pfd_inv
xvco2 vcox vcoi vdd vss pfd_inv
xvco3 vcox vcoc vdd vss pfd_inv
xen1 en enx vdd vss pfd_inv
xen2 enx eni vdd vss pfd_inv

* HOLD-OFF COUNTER
* Stage 2 takes D high so that release latches on the fourth vco edge and
* stays high however long the vco runs afterwards.
xcount0 vcoc qb0 eni q0 qb0 vdd vss pfd_dff
xcount1 qb0 qb1 eni q1 qb1 vdd vss pfd_dff
xcount2 qb1 vdd eni release releaseb vdd vss pfd_dff

* PHASE DETECTOR FLOPS
xupff refi vdd clrb upq upqb vdd vss pfd_dff
xdnff vcoi vdd clrb dnq dnqb vdd vss pfd_dff

* RESET
* The flops are cleared from the buffered outputs, so the pump switches have
* seen a full pulse before the clear starts. Release low holds them cleared.
xboth up dn bothb vdd vss pfd_nand2
xdelay1 bothb delay1 vdd vss pfd_inv_slow
xdelay2 delay1 delay2 vdd vss pfd_inv_slow
xclr release delay2 clr vdd vss pfd_nand2
xclrb clr clrb vdd vss pfd_inv

* OUTPUTS
* The complement runs through an always-on transmission gate in place of the
* first inverter, so both edges leave the last stage nearly together.
xup1 upq upx vdd vss pfd_inv
xup2 upx up vdd vss pfd_drv
xupt upq upt vdd vss pfd_tg
xup3 upt upb vdd vss pfd_drv
xdn1 dnq dnx vdd vss pfd_inv
xdn2 dnx dn vdd vss pfd_drv
xdnt dnq dnt vdd vss pfd_tg
xdn3 dnt dnb vdd vss pfd_drv

.ends pfd

.subckt pfd_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; near minimum
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the nfet for mobility
.ends pfd_inv

.subckt pfd_inv_slow a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long channel sets the anti-dead-zone delay
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; long channel sets the anti-dead-zone delay
.ends pfd_inv_slow

.subckt pfd_drv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the pump switch gates
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet for mobility
.ends pfd_drv

.subckt pfd_tg a y vdd vss
xn a vdd y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, delay close to one pfd_inv
xp a vss y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, delay close to one pfd_inv
.ends pfd_tg

.subckt pfd_nand2 a b y vdd vss
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, twice the inverter nfet
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, twice the inverter nfet
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the inverter pfet
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the inverter pfet
.ends pfd_nand2

.subckt pfd_nand3 a b c y vdd vss
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series, three times the inverter nfet
xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series, three times the inverter nfet
xn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series, three times the inverter nfet
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the inverter pfet
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the inverter pfet
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the inverter pfet
.ends pfd_nand3

* Edge-triggered D flop from six NAND gates with an active-low clear. D may
* change while the clock is high, which the counter stages rely on.
* The clock is buffered inside the flop. On a falling clock s1 rises three
* gates later, and xs2 must see the clock low by then, so a slow clock edge
* would set the flop.
.subckt pfd_dff clk d clrb q qb vdd vss
xck1 clk clkx vdd vss pfd_inv
xck2 clkx clki vdd vss pfd_drv
xs1 s4 s2 s1 vdd vss pfd_nand2
xs2 s1 clrb clki s2 vdd vss pfd_nand3
xs3 s2 clki s4 s3 vdd vss pfd_nand3
xs4 s3 clrb d s4 vdd vss pfd_nand3
xq s2 qb q vdd vss pfd_nand2
xqb q clrb s3 qb vdd vss pfd_nand3
.ends pfd_dff
