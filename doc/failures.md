# Design failures

Each entry is a failure met while building the design, with its cause and the fix that is now in it. The circuit sections come from the first cut at tt, on the schematic. Figures in the block sections are from the block testbenches run while sizing, which are not kept in the tree, and the rest from the signoff benches named beside them. The layout and extracted-bench sections say where their figures come from.

## Bias

- **Reference stack too tall.** A pfet_01v8 mirror over an nfet_01v8 pair needed about 1.59 V at ss_cold, 0 C, against 1.52 V available. The pair is now nfet_01v8_lvt, which brings the stack to 1.45 V.
- **Start-up too slow.** Injecting into ngate could not discharge the 2.5 pF on pbias, so the reference took 25 us to start at tt. The injection device now pulls pbias to VSS, and the reference starts in 5 to 8 us.
- **READY rose with VIN during the ramp.** The detector node was coupled up through the first inverter's PMOS gate. That inverter now has a small lvt PMOS and a larger NMOS, so its input capacitance sits toward VSS.
- **Slow range settling.** The switched active copy kicked pbias, which recovered in 4.1 us. Shortening the mirror L from 4 to 2.5 um cut it to 2.5 us.
- **Multi-finger PMOS copies left their bin.** A pfet_01v8 with 2 um fingers and less than about 7 um of total width picks a bin whose vsat is negative, or a different bin, and the mirror ratios break. Every PMOS copy keeps 7 um or more.

## Error amplifier and divider

- **Gain short of 40 dB.** The nfet_01v8_lvt pair has a VA of 3.3 V at L 1, so A1 topped out near 38 dB. At L 4 (VA 6 to 8.6 V) A1 is 43 to 44.5 dB at every corner.
- **Tail headroom.** Vgs of the pair hardly falls with L, so the headroom under it comes from width. W 40 leaves 0.134 V across the tail at ss_cold, active.
- **Hold device leakage.** The first hold device (lvt, W 4, L 0.5) leaked 52 nA into GATE at ff_hot, which moved the offset by 11 mV and cost 6 dB of sleep gain. W 16, L 2 leaks 4.2 nA and still holds GATE through the VIN ramp.

## Pass device and Miller network

- **No model for a 2000 um device.** The kit bins on total width and has no bin above 1010 um, so a single instance fails with "could not find a valid modelname". MP is two 1000 um instances.
- **nfet_01v8 W 4, nf 2 stops with "Dsub negative"** at L 1 and L 0.8. The replica mirror uses L 1.2.
- **Rz x gm_pass spread at L 0.15.** The short replica diode's g/I falls faster with current than MP's gm/Id, so Rz x gm_pass spread from 1.10 to 2.69 over the corners. At L 0.2 the block bench keeps it within 1.29 to 2.36. In the whole regulator the loop bench reads 1.16 to 2.31 over the three corners at 0 and 85 C, so 85 C in sleep at 20 uA still sits just under 1.2.
- **Second Rz segment in series.** With the second segment in series in active, Rz x gm_pass reached about 3.0 at 5 mA. It is now a parallel branch connected through a series switch in its channel, with its gate on x at all times.

## Benches

- **A vector lost between analyses.** ngspice keeps a `let` vector in the plot of the analysis that made it, so the reference check after `op` was gone once `ac` had run, and psrr printed no figure. The operating-point value is now carried into the small-signal data file as a column, and `measure.py` checks it.
- **Ringing read on an overdamped loop.** At active, 0.2 mA, the small-step response never crosses its final value, so the ringing measure failed. It now reports an overshoot of 0 there and gives no damping.
- **A '*' after a device line is not a comment.** A trailing `* W=100` overrode that device's width. Comments beside devices use `$`.

## Layout

Figures in this section come from the drawn core, checked with `signoff run signoff/ldo_core.toml --only drc,lvs` or a configuration of one block alone while it was drawn.

- **res_high_po too close.** Two resistors at a 2.0 um pitch broke rpm.2 (0.84 um between rpm shapes), and at 1.2 um psdm.1. The resistors of the bias string sit at a 2.2 um pitch.
- **Implant per row.** devices.Row draws nsdm or psdm around its own diffusion, so two rows 0.27 um apart broke the implant spacing rule. Each array of rows now has one implant box over it.
- **FB shorted to VREF.** The two rows of the input pair have their gates in line, so contacts at the gate centres put the FB and VREF stubs on top of each other. Bottom-row contacts now sit left of the gate centre and top-row ones right of it.
- **li gaps at tap corners.** tap_row stops its li short of the tap's ends, so a tap row meeting a tap column left li slivers that broke li spacing. li bridges join them.
- **Ports without a shape.** LVS refuses a schematic port with no labelled shape, which hit ACT inside ldo_bias and the unused VIN and ACT of ldo_miller. Each has a small labelled met2 stub.
- **Ideal capacitors in the core.** The estimated wire loads of ldo_core.spice are ideal elements, which LVS can't match to a drawing. They were removed once the core was drawn, since the extracted netlist carries the real wiring.
- **met3 below minimum area.** The via2 and via3 stacks where the error amplifier's ports rise to met4 left met3 pads of 0.11 um2 against 0.24. The stacks have a 0.6 x 0.46 um met3 pad.

## Benches on the extracted core

- **Probes missed the extracted core.** signoff renames the nets of a drawn cell only where the deck instantiates it at the top level, so v(xdut.xregulator.xcore.xbias.rsrc) did not exist in the extracted run. Every deck now instantiates ldo_core and ldo_output at its top level and probes v(xcore.xbias.rsrc).
- **No device names for Rz.** The loop bench read Rz from the segments' gds, and the extracted netlist renumbers its devices. Rz now comes from the Miller branch itself, (mid - vout) / (gate - vout) at 1 MHz, over a reference Cc of the same twelve plates in the bench. The two agree within 1.6% on the schematic at tt (`signoff sim signoff/rufous_rail.toml loop --corner tt --schematic`).
- **Schematic and extracted figures differ by bin.** ngspice bins the kit's models on total width, so a schematic device of nf fingers and its extracted single fingers take different bins. A W 16, nf 8 pfet_01v8 draws 573 nA where eight separate 2 um fingers draw 723 nA at tt and a Vsg of 1.0 V, and cold_boot reads 70.9 us on the schematic against 86.5 us extracted at tt. The rows are judged on the extracted core, and schematic figures in these notes are marked as such.
- **The sink drew 11% over the bench current.** bench_load mirrored its sink from a plain diode, whose drain sat at its gate voltage while the sink's sat at VOUT, so channel-length modulation made a 20 uA setting draw 22.2 uA and a 200 uA setting 212 uA. Every row at a span end ran 1 to 11% over its load. The mirror's reference copy is now held at the sink's own drain voltage and its current is returned to the bias node, so the sink draws the bench current to within 0.01%. Under 0.6 V the copy stays at 0.6 V and the sink, in triode, still draws nothing from an unpowered domain. The first version left load_bias with no DC conductance of its own, so ngspice reported a singular matrix there and reached the operating point only by gmin stepping, which the model bench counts as a failed run. A 1 GOhm resistor from load_bias to VSS (0.5 nA against 20 uA) gives the first Newton step a path.

## Model

- **Icarus can't case on strings.** A `case` on a string key compiled but failed at run time in vvp with an operand width mismatch, so the parameter reader compares its keys in turn.
- **Icarus 12 has no break or continue.** Debian's iverilog refused the parameter reader's loop, which now has neither.
- **A second model ran unseen.** Compiling the model with a testbench left rufous_rail as a second root, whose own copy of the loop stepped at 2 ns throughout and made the loop testbench five times slower (53 s against 10 s). Every Icarus compile names its top with -s.
- **Loop gain off by 3%.** The first loop testbench paired VOUT with the injection of the step that produced it rather than with the sum that the model's FB saw, and read a known 100 kHz loop at 97.3 kHz. SENSE is now sampled as the model uses it, and the known loop reads 99.5 kHz.
