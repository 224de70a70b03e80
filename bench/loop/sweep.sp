ESTAL tuning loop, part one: Kvco, pump current and loop-filter impedance from transistor runs

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* VCO SWEPT IN 1.5 US STEPS OF VTUNE FROM 0.7 V, BELOW EVERY CORNER'S LOCK POINT
* Each step is read from 0.3 us after it, once vtg and the amplitude have settled; at the slow
* corners the lowest steps give only a few MHz, and 1.2 us holds enough of their edges.
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
ven enx 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren enx en 100
vt vtx 0 pwl(0 0.70 1.5u 0.70 1.51u 0.75 3u 0.75 3.01u 0.80 4.5u 0.80 4.51u 0.85 6u 0.85 6.01u 0.90
+ 7.5u 0.90 7.51u 0.95 9u 0.95 9.01u 1.00 10.5u 1.00 10.51u 1.05 12u 1.05 12.01u 1.10 13.5u 1.10
+ 13.51u 1.15 15u 1.15 15.01u 1.20 16.5u 1.20 16.51u 1.25 18u 1.25 18.01u 1.30 19.5u 1.30
+ 19.51u 1.35 21u 1.35)
rt vtx vtune 1k
xbias ibias vbf vbpf vcm vbcn vpre 0 vdd 0 bias
xtune vtune vbf vbpf ibias vtg vbp vbpc vbcp vdd 0 tune
xvco en vcop vcon vcm vbf vtg vbcn vgx vbp vbpc vbpf ibias vdd 0 vco
xagc vcop vcon en vcm ibias vbpf vgx vdd 0 agc
xslicer vcop vcon ibias clk vdd 0 slicer
cclk clk 0 10f

* PUMP WITH ITS SWITCHES HELD
* Its reference follows the converter, so the output and the converter's input are swept together,
* as they are one node in the loop.
ibias3 vdd ibias3 10u
rbias3 vdd ibias3 10meg
xbias3 ibias3 vbf3 vbpf3 vcm3 vbcn3 vpre3 0 vdd 0 bias
xtune3 vsweep vbf3 vbpf3 ibias3 vtg3 vbp3 vbpc3 vbcp3 vdd 0 tune
vsweep vsweep 0 dc 1
xpumpup vdd 0 0 vdd 0 vdd vbcp3 pout vdd 0 cp
vpout pout vsweep 0
xpumpdn 0 vdd vdd 0 0 vdd vbcp3 qout vdd 0 cp
vqout qout vsweep 0
* the same in the acquisition mode (fast high), for the loop's figures up to the 32nd edge;
* copies, so that one sweep serves both modes: at ss_cold every point of the sweep needs gmin and
* source stepping, and a second sweep after alterparam, in place of the copies, took that run from
* 374 to 485 s
xpumpupf vdd 0 0 vdd vdd 0 vbcp3 poutf vdd 0 cp
vpoutf poutf vsweep 0
xpumpdnf 0 vdd vdd 0 vdd 0 vbcp3 qoutf vdd 0 cp
vqoutf qoutf vsweep 0

* LOOP FILTER DRIVEN BY A TEST CURRENT, ENABLED, IN THE LOCKED AND THE ACQUISITION MODE
xlpf lout vdd 0 vdd vpre vdd 0 lpf
ilpf 0 lout dc 0 ac 1
rlpf lout vpre 1e12
xlpff loutf vdd vdd 0 vpre vdd 0 lpf
ilpff 0 loutf dc 0 ac 1
rlpff loutf vpre 1e12

.control
save v(clk) v(vtune) v(vcop) v(vcon) i(vpout) i(vqout) i(vpoutf) i(vqoutf) v(lout) v(loutf)
tran 2n 21u 0 2n
let vtune = v(vtune)
let clk = v(clk)
let vco = v(vcop) - v(vcon)
set wr_singlescale
set wr_vecnames
wrdata loop_vco.txt vtune clk vco
dc vsweep 0.4 1.5 0.02
let sink = i(vpout)
let source = -i(vqout)
let sink_fast = i(vpoutf)
let source_fast = -i(vqoutf)
wrdata loop_up.txt sink sink_fast
wrdata loop_dn.txt source source_fast
ac dec 50 1k 100meg
let zre = real(v(lout))
let zim = imag(v(lout))
let zfre = real(v(loutf))
let zfim = imag(v(loutf))
wrdata loop_z.txt zre zim zfre zfim
.endc
.end
