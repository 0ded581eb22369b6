.subckt cap_bank a b d0 d1 d2 d3 d4 vss cnom=1.14e-12

* fixed half of nominal
* the mim unit is cnom/62, a third of an lsb, so that the fixed half is 31 whole units
xcf a b sky130_fd_pr__cap_mim_m3_1 w={sqrt(cnom/124e-15)-0.15} l={sqrt(cnom/124e-15)-0.15} m=31  $ 31 units, 0.5 cnom

* binary units, top plate on the switch side
xc0 n0 b sky130_fd_pr__cap_mim_m3_1 w={sqrt(cnom/124e-15)-0.15} l={sqrt(cnom/124e-15)-0.15} m=3   $ 1 lsb
xc1 n1 b sky130_fd_pr__cap_mim_m3_1 w={sqrt(cnom/124e-15)-0.15} l={sqrt(cnom/124e-15)-0.15} m=6   $ 2 lsb
xc2 n2 b sky130_fd_pr__cap_mim_m3_1 w={sqrt(cnom/124e-15)-0.15} l={sqrt(cnom/124e-15)-0.15} m=12  $ 4 lsb
xc3 n3 b sky130_fd_pr__cap_mim_m3_1 w={sqrt(cnom/124e-15)-0.15} l={sqrt(cnom/124e-15)-0.15} m=24  $ 8 lsb
xc4 n4 b sky130_fd_pr__cap_mim_m3_1 w={sqrt(cnom/124e-15)-0.15} l={sqrt(cnom/124e-15)-0.15} m=48  $ 16 lsb

* switches at the virtual ground
* one finger per lsb, 3.5 um at cnom 1.2p and scaled with cnom, keeps r times c equal
* across the bits. with only 0.82 V of gate drive at ss_cold the margin is kept for vth mismatch.
xm0 a d0 n0 vss sky130_fd_pr__nfet_01v8_lvt w={cnom*3.5/1.2e-12} l=0.35 nf=1 ad={1.015*cnom/1.2e-12} as={1.015*cnom/1.2e-12} pd={2*(cnom*3.5/1.2e-12+0.29)} ps={2*(cnom*3.5/1.2e-12+0.29)}  $ 3.7k at ss_cold, 215 ps, l=0.35 has the lowest r per um there
xm1 a d1 n1 vss sky130_fd_pr__nfet_01v8_lvt w={7.0*cnom/1.2e-12} l=0.35 nf=2 ad={1.015*cnom/1.2e-12} as={2.03*cnom/1.2e-12} pd={2*(cnom*3.5/1.2e-12+0.29)} ps={4*(cnom*3.5/1.2e-12+0.29)}  $ 2 fingers
xm2 a d2 n2 vss sky130_fd_pr__nfet_01v8_lvt w={14.0*cnom/1.2e-12} l=0.35 nf=4 ad={2.03*cnom/1.2e-12} as={3.045*cnom/1.2e-12} pd={4*(cnom*3.5/1.2e-12+0.29)} ps={6*(cnom*3.5/1.2e-12+0.29)}  $ 4 fingers
xm3 a d3 n3 vss sky130_fd_pr__nfet_01v8_lvt w={28.0*cnom/1.2e-12} l=0.35 nf=8 ad={4.06*cnom/1.2e-12} as={5.075*cnom/1.2e-12} pd={8*(cnom*3.5/1.2e-12+0.29)} ps={10*(cnom*3.5/1.2e-12+0.29)}  $ 8 fingers
xm4 a d4 n4 vss sky130_fd_pr__nfet_01v8_lvt w={56.0*cnom/1.2e-12} l=0.35 nf=16 ad={8.12*cnom/1.2e-12} as={9.135*cnom/1.2e-12} pd={16*(cnom*3.5/1.2e-12+0.29)} ps={18*(cnom*3.5/1.2e-12+0.29)}  $ 16 fingers, msb

* wiring
cwa a vss 20f  $ wire load estimate
cwb b vss 20f  $ wire load estimate
cw0 n0 vss 1f  $ wire load estimate
cw1 n1 vss 1f  $ wire load estimate
cw2 n2 vss 2f  $ wire load estimate
cw3 n3 vss 3f  $ wire load estimate
cw4 n4 vss 5f  $ wire load estimate

.ends cap_bank
