.subckt bias ibias vbf vbpf vcm vbcn vpre run vdd vss

* IBIAS DIODE (VBN IS THE PIN ITSELF)
xm1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} ; the ibias pin diode, the vbn unit: 10 uA in W/L 1

* PFET REFERENCE, 10 UA
xm2 vbpf ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)} ; 10 uA into the pfet reference
xm3 vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)} ; pfet reference diode, 10 uA

* FIXED-TAIL DIODE, 10 UA
xm4 vbf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)} ; 10 uA into the fixed-tail diode
xm5 vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)} ; vbf diode, twice the gm fixed tail width for 10 uA

* VCM REPLICA: INPUT DEVICE AT THE GM CURRENT DENSITY ABOVE A 0.25 V TAIL DROP
xm6 vcm vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)} ; 10 uA into the vcm replica
xm7 vcm vcm sr vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad={0.29*3} as={0.29*3} pd={2*(3+0.29)} ps={2*(3+0.29)} ; W=3 at 20 uA, near the current density of the gm input
xr1 sr vss vss sky130_fd_pr__res_high_po w=1 l=37 ; about 12 kOhm: 0.25 V tail drop at 20 uA

* CASCODE GATE 0.3 V ABOVE VCM
xm8 vbcn vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)} ; 10 uA through xr2
xr2 vbcn vcm vss sky130_fd_pr__res_high_po w=1 l=121 ; about 40 kOhm: vbcn 0.4 V above vcm

* PRESET: V-TO-I REPLICA AT THE NOMINAL LOCK CURRENT
* Eight times the converter's device and current with an eighth of its resistor, so the same voltage
* can charge the 83 pF loop filter within a microsecond. It is needed only while the loop filter is
* preset, so it runs while run is low (en low, or the watchdog holding the preset).
xm11 pre run vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; switch, some 50 Ohm, a 7 mV drop at 140 uA
xm9 vpre vbpf pre vdd sky130_fd_pr__pfet_01v8 w=56 l=2 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; 140 uA, eight times 17.5 uA, which puts vpre between the corners' lock points
xm10 vpre vpre sp vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; eight converter devices
xr3 sp vss vss sky130_fd_pr__res_high_po w=8 l=45 ; an eighth of the converter resistor
.ends bias
