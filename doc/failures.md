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
- **Reference devices alone on short diffusions.** The tail diode XMT and each finger of the beta multiplier's XM1 sat 0.29 um from their diffusion ends, while their copies shared longer diffusions. Magic's device lines carry no sa or sb, so no extracted bench showed it. With sa and sb as drawn on the schematic, the four tail copies ran at 1.138 of four diode currents against 0.951 without them, the reference current rose from 198.3 to 216.0 nA, sleep_iq from 1.542 to 1.772 uA, active_iq from 4.912 to 6.044 uA, and the lowest sleep_pm fell from 66.5 to 61.7 degrees (loop and iq benches at tt on copies of the schematic with the drawn sa and sb, with the beta multiplier's fingers split as Magic extracts them). Every NMOS unit of the tail and the beta multiplier now sits second from one end of a four-gate island, like its copies, and the same runs give 0.951, 198.0 nA, 1.541 and 4.911 uA and 66.5 degrees again.
- **PMOS copies at row ends.** XMS sat at the undummied end of its row, and the XMA rows had no dummies, which put the tail bias about 5% over its ratio (142.9 against 136.0 nA in sleep, same runs). Every PMOS row has a dummy at each end, and the XMS and XMA fingers take positions whose average diffusion matches XMP2's.
- **Dummies beside a drain.** LVS drops a dummy only when its gate and both sides sit on one net, so a dummy beside a drain or the rsrc node and tied to VSS stayed in the netlist. Such dummies take the net of the side that they share, gate included.
- **Metal over one side of the pair.** The drain verticals covered the VREF side of the input pair with 6.0 um2 of met1 and the FB side with 3.1 um2, and the mirror's sides with 3.9 and 1.4 um2. The verticals now run over the dummies, which leaves 16.02 um2 over each side of the pair and 1.02 and 1.00 um2 over the mirror (areas from the GDS with klayout.db).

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
- **VOUT not a number for the rest of the run.** SENSE carries the model's own VOUT back into FB, so the NaN that flagged an unknown RANGE became the state. The state now freezes while an input is unknown, and the model's own flag on SENSE is not taken as an unknown input.
- **Gate clamped after the joint solve.** VOUT was solved with the gate past VIN and the clamp came afterwards, so a 5 mA release ended near 1.7 V in a chip-level run. The gate is now fixed at its limit and the other two nodes are solved again.
- **VIN at 0.** The amplifier stayed active with no start-up state and no reverse conduction, so VOUT went to -55 V. The model now holds the gate until READY, which rises at the VIN where the transistors' READY rose in their boot run, and the pass device conducts backwards when VOUT exceeds VIN.
- **Range change 1.2 mV against 5 to 31 mV.** The charge that the tail change puts on FB through the input pair was not modelled. It is now an exponential with the peak and area measured with GATE and VOUT held. A fit by its 1/e time read 25 to 40% low, so the time constant is the area over the peak.
- **Pass current above 5 mA.** The power law gave 1.5 A with the gate at 0. Above 5 mA the model follows a square law.
- **Dropout floor.** Taking the gate's floor at the tail's balanced level gave VOUT 0.10 V instead of 0.99 V at VIN 1.0 V and 200 uA. The amplifier's swing is now measured at two dropout points that the checks do not use.
- **Dropout point read mid-settle.** The testbench settles with 100 ns steps and read a dropout point 20 ns after returning to 10 ns, where the gate on its floor leaves the pass current up to 1% off the 10 ns solution. At ss_cold the printed ground current in dropout read -27 uA. A dropout point now runs 5 us more at 10 ns, and reads 13.9 uA.
- **SystemVerilog keywords.** Names such as release, solve and within compile in Icarus with misleading errors, and were renamed.

## Second mode

Figures in this section are from the schematic with `signoff sim` at the corner named, unless they say otherwise.

- **Reference mismatch.** Plain W 10, L 10 mirrors and a W 20, L 4 pair gave VREFI a sigma of 2.0%, and one sample reached +5.5%. 750 kOhm of res_high_po under each mirror source and a 160 um2 pair bring it to 1.0% on the schematic core (reference bench). Over the trim bench's 30 samples on the extracted core it reads 1.48%, and one sample still leaves the window of vrefi_window_mismatch (doc/reference_spread.md).
- **Reference overshoot at the kick's release.** The branch currents reached 2.3 times their final value, because the amplifier's mirror node started at VIN and took about 10 us to slew. The kick now pulls that node down beside the mirror gate, and the amplifier's load is smaller and degenerated.
- **Slow reference settling.** A 48 nA amplifier tail gave a loop time constant of about 5 us. The tail is 72 nA.
- **Kick delayed by its own bias.** L 4 kick-limit devices put about 1.7 pF on their bias node and delayed the kick by about 10 us at ss_cold. They are L 1.
- **False REF_OK during the VIN ramp.** The comparison node rode up with VIN through its capacitance, so REF_OK pulsed after READY at ss, 1.98 V and at sf. The comparison is turned around, so its node starts high with VIN and a ramp can only hold REF_OK low.
- **Range change through REFIN.** The error amplifier's pair draws about 50 fC from its reference input at a range change. On R3 alone that dropped VREFI by 80 mV for about 4 us and gave 61.5 mV of VOUT deviation at ff_hot. A 72 nA follower now drives VREFI, and the deviation is 20.1 mV.
- **Reference current in the first mode.** With EN low, the start-up's pull-up fed the bias node through the comparison copy, which drew 12 nA from VIN and put sleep_iq at 1.554 uA. That copy has a switch of its own, and the reference draws 44 pA at tt with EN low.
- **Mux capacitance on the taps.** The trim tree's switches add about 100 fF around the taps. FB over SENSE fell to 0.43 at 1 MHz and the lowest active phase margin at ff_hot from 68.95 to 66.85 degrees. The lead capacitor grew from 15.5 to 18 um square.
- **False operating point of the bench load.** In the trim bench, a fresh operating point at 200 uA settled with load_bias near 200 kV, where the sink draws a few uA (ff_hot, 0 C, 1.62 V). A bench diode in benches/trim/search.sp first clamped load_bias there. The loop bench then met the same point at tt, 0 C, sleep at 200 uA: the sink drew 4.3 uA, Rstart carried the other 196 uA at 196 kV, and sleep_pm read 45.1 degrees, the margin at about 5 uA, where 87.3 degrees is right (CI run of commit 42e4c37, extracted core; the datasheet's loop run held the same point). The row passed and nothing flagged it. The clamp is now in bench_load itself, so every bench has it: a diode to 3 V bounds load_bias at about 3.6 V, above the 1.1 V that the sink needs at 10 mA at ss. The loop bench also writes no data for a point whose sink current is more than 1% off its load, so a false point fails the run.
- **Trim search run time.** On the extracted core every operating point of the closed loop needs gmin stepping, so a search over all sixteen codes and the judged points took 104 to 138 s a run. The bench now predicts VOUT at every code from the sample's own tap voltages at code 1000 and simulates only the chosen code, with KLU, noopiter and itl2=10.
- **Second-mode boot from a held gate.** The first hold of the select block pulled GATE to VIN until REF_OK, which rises about 8.6 us after VIN reaches 1.62 V at ss_cold. In the first mode READY releases GATE during the VIN ramp at about 1.2 V, so in the second mode the gate had 0.4 V more to fall at I_tail / Cgate. The second-mode cold boot read 164 us at ss_cold on the schematic against 123 us in the first mode, and on the extracted core 170.4 us, with 195.0 us on the worst of 30 mismatch samples (`signoff sim signoff/rufous_rail.toml boot --corner ss_cold --samples 30 --at refsel=1`). The hold is now an lvt diode behind its switch, which clamps GATE about 0.45 V under VIN, where the pass device is still off. The schematic reads 135.6 us at ss_cold, and the extracted core 154.7 us nominal and 177.1 us on the worst of its 30 samples (internal_cold_boot and internal_cold_boot_mismatch, CI run of commit 77348d4).
- **Trim search operating points.** On the extracted core, an operating point of the regulator at 85 C in the second mode fails gmin and source stepping on some mismatch samples, and ngspice's transient fallback then stops short of the settled state: on two of 90 samples it returned VOUT near 0 with VREFI at 0.91 V, while the same sample boots and regulates in a transient. DC sweeps from a converged point failed the same way. The trim bench now judges each temperature with one transient that boots the regulator and steps VIN and the load through the judged points, and it refuses a point whose VOUT still moves by 0.2 mV across its averaging window.
