* larch: micropower gain-of-four non-inverting amplifier, SKY130 1.8 V devices.
* Top level: wires the three blocks. Benches .include this file; signoff lists the three
* blocks as cells and simulates its own copy of each (or the extraction, once drawn).
* Ports: vdd vss en inp out  (en: 1.8 V logic, high = on)
.include larch_bias.spice
.include larch_core.spice
.include larch_fb.spice

.subckt larch vdd vss en inp out
* beta-multiplier reference, enable and start-up; vbp is the PMOS mirror gate
xbias vdd vss en vbp larch_bias
* two-stage Miller amplifier with the triode-MOS nulling resistor; inm is the feedback node
xcore vdd vss inp fb out vbp larch_core
* res_xhigh_po divider: fb = out / 4 (R1 = 12 units, R2 = 4 units) with the lead capacitor
xfb out fb vss larch_fb
* ESTIMATED WIRE LOADS (not devices): metal between blocks, until the top level is drawn
cw_vbp vbp vss 30f  $ vbp runs from the reference to M5, M7 and the Iz source: ~150 um of met1
cw_fb fb vss 15f    $ fb runs from the divider tap to the pair's gate: ~80 um of met1
cw_out out vss 25f  $ out runs from M6/M7 to the divider head and the pad: ~120 um of met2
.ends larch
