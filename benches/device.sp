nfet_01v8 figures for the tia input device, at its current density and vds = vgs

* the tia's own finger, 2 um at 0.15 um, five of them, at the built tia's density
* (0.498 mA in 16 um); make sizing sweeps the density
.param density=31.1u
vdd VDD 0 {vdd}
iref VDD gate_ref {10*density}
xm_ref gate_ref gate_ref 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=5 ad=1.45 as=1.74 pd=14.58 ps=17.5

* device under test, drain current turned into a noiseless voltage for .noise
vgate gate 0 dc 0.8 ac 1
vdrain drain 0 0.8
vsense drain drain_dut 0
xm_dut drain_dut gate 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=5 ad=1.45 as=1.74 pd=14.58 ps=17.5
hsense sense 0 vsense 1

.control
op
let vgs_v = v(gate_ref)
alter vgate dc = $&vgs_v
alter vdrain dc = $&vgs_v
op
let vgs_v = v(gate)
let gm = @m.xm_dut.msky130_fd_pr__nfet_01v8[gm]
let cgg = @m.xm_dut.msky130_fd_pr__nfet_01v8[cgg]
let id = i(vsense)
let ft_ghz = gm/(2*pi*cgg)/1e9
let cgg_ff_um = cgg/10e-15
let gm_id = gm/id
let id_ua_um = id/10e-6
print vgs_v ft_ghz cgg_ff_um gm_id id_ua_um

* gate-drain capacitance from the drain's reactive current
ac lin 1 100meg 100meg
let cgd_ff_um = abs(imag(i(vsense)))/(2*pi*100e6)/10e-15
print cgd_ff_um

* gamma from the white drain noise, above the flicker corner
noise v(sense) vgate lin 5 1.5g 2.5g
setplot previous
let gamma = mean(onoise_spectrum^2)/(4*1.380649e-23*(273.15+27)*op2.gm)
print gamma
.endc
.end
