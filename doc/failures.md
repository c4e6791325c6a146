# Design failures

Each entry is a failure met while the channel was built, with its cause and the fix that is in the design now. Figures come from schematic simulations at the corner named, unless an entry names the extracted layout.

## Bias block

**Mirror ratios off by up to 2.2 times.** W-scaled copies of pfet_01v8_lvt and nfet_01v8 gave ib_schmitt 1.07 nA for 2.1 nA and non-monotonic binary trim legs. The continuous models have a strong narrow-width effect in weak inversion (the current per micrometre of a 1 um device is 2.2 times that of a 10 um one). Every ratio that matters is now made of repeated unit devices, with series stacks for the fractional trim weights, and W scaling is kept for cascodes only.

**Leak-to-tail ratio 0.111 for 0.100.** The kit's weak-inversion models show about 6 %/V of drain-voltage dependence for pfet_01v8_lvt and 10 %/V for nfet_01v8 that does not fall with L, and the output devices sat a volt away from their diodes. The mirrors are now cascoded from diode stacks, with cascode widths scaled to current so that each sits at the same V_GS. A single cascode shared by the 2 nA and the 18 nA legs moved the range ratio to 9.92, so each leg has its own.

**Trim switches starved at slow_cold.** The drain switches of the trim legs sit near 1 V, and body effect raised a standard device's threshold above its gate drive at 1.62 V and 0 C (ib_tail 14.6 nA at 1.62 V against 17.1 nA at 1.98 V). They are now nfet_01v8_lvt, W=4 L=0.5.

**Start-up pull-up leaking 3.1 nA at fast_hot.** The held-off pull-up on the kick node was an lvt device. It is now a standard pfet_01v8, which leaks picoamps.

**Output units out of saturation at fast_hot.** The 0.2 nA PMOS units (W=2 L=8) kept only 69 mV across them. They are now W=1 L=20, which keeps at least 120 mV.

**Reference fell back to its off state at slow_cold.** After a 10 us supply ramp at ss and 0 C the kick ended about 10 us after the ramp, before the loop could hold itself, and the currents decayed to picoamps until leakage restarted the core 2.4 ms later (settle_ms 3.27). The sense device that ends the kick was W=1 L=2 and pulled the kick node down as soon as ngate began to rise. It is now W=0.42 L=8, so the kick lasts until the loop runs, and the reference settles in 0.17 to 0.89 ms at the three corners.

## Shaper

**Intercept offset of 14% of full scale from a folded rectifier.** The first rectifier copied the VINT-side current through a PMOS fold, so its NMOS copy sat at 1.4 V against 0.3 V for its diode. The copy carried 26% more current than the diode at typical, which put 0.28 nA on the membrane with the input at the intercept and made the full-scale current depend on VDD. The fold was replaced by a rectifying load: the VIN-side current is copied onto the VINT-side drain, where the copy and its diode sit at similar voltages, and only the excess reaches the output diode. This also saves 20 nA.

## Membrane

**Leak ratio 5.4 instead of 10.** The 1:10 leak mirror was first made by channel length (L=2 against L=20), then by width (W=10 against W=1, which gave 13). Both are distorted in weak inversion. The diode is now ten repeated units of the leak device.

**Spikes below the intercept at fast_hot.** With the input 50 mV below the intercept in the low range, the channel fired five times in 0.5 s at ff, 70 C and VINT = 0.3 V. The membrane's PMOS copy was a pfet_01v8_lvt, which leaked 70 pA into the membrane with no input current, against a leak of 28 pA. The membrane's mirror is now standard pfet_01v8 (2.3 pA of leakage there). This also lowered the drain voltage of the shaper's output device.

**Transient stopped at slow_cold.** Every whole-channel transient at ss and 0 C ended with "timestep too small" as the membrane reached the threshold. The reset switch, nfet_01v8 W=0.42 L=20, falls in a model bin whose pclm is negative at ss (the kit's parameter check, which the benches switch off, calls it fatal). The switch is now W=0.5 L=20.

## Schmitt trigger

**Threshold falling 9% from 27 C to 70 C.** V_GS at a few nanoamps deep in weak inversion has a large negative slope. The input and diode stacks are now nfet_01v8_lvt, W=0.42, 40 um long, nearer moderate inversion, which cut the slope by about 40%.

**fire chattering at 0 C and 1.62 V, then a slow, wobbling snap.** A hysteresis switch gated by fire kicked the sense node against the regeneration through its gate-drain capacitance, and moving it left a feedback loop through three slow stages (fire rise 7 to 11 us). Hysteresis is now an extra 1 nA sink on the sense node, enabled by a switch on the gain node early in its swing. fire rises in 2.3 to 3.4 us.

**fire latched high at fast_hot, and idle current 3 nA at 70 C.** lvt PMOS devices in the gain stage and the starved inverters leaked 1 to 2 nA with their gates at VDD. They are now standard pfet_01v8.

**A spike at power-up on the drawn Schmitt trigger.** With every block extracted, the channel spiked once 0.3 ms after the supply ramp at typical (silent_below_intercept read 2 at both VINT ends, one spike in each range), with VIN below the intercept. Wiring coupled the gain node toward vdd on the ramp (0.68 V 20 us in), and leakage through the starved supply device lifted it to 1.2 V while XMGN was not yet sinking. The hysteresis switch XMS was then on, so XMH pulled sense down as ib_schmitt rose, ahead of the slower pbias line, and fire latched high. A 32 fF MIM capacitor (4 x 4 um) from gain to vss now holds gain near 0.25 V until the bias is up, and gain still falls in under 30 us on its 2 nA sink. The silent bench reads 0 spikes at typical at both VINT ends.

## One-shot

**Spike width sized on an unsettled bias.** The first block bench fired 20 us after start, before the 1 nA bias line had charged its gates, and read 277 us. The bench now ramps the supply and fires at 400 us, and the timing capacitor was resized on the settled bias.

**Slow latch clear with crowbar current.** A 1 nA starve on the timeout inverter made the latch clear in 505 ns and cost about 1 pC per edge. The timeout inverter now has an 8 nA starve and the latch pull-ups are weaker.

**Latch stuck between its states, 766 nW at full scale.** In the channel, the first latch (cross-coupled inverters with weak pull-ups, ratioed against the set and clear devices) was cleared by timeout, and the ramp was emptied as soon as an inverter on the latch node switched. That inverter switched at the latch's own trip point, so timeout was released with both latch nodes near 0.62 V, where the one-shot then drew 760 nA until the next spike. Taking the outputs from the other latch node instead locked up with fire and timeout both high at power-up. The latch is now two cross-coupled NOR gates, and the ramp switch, the reset and the spike all follow the node that moves last on a set, through one inverter. Timeout therefore keeps pulling that node low until the ramp has been emptied, and with fire and timeout both high the latch is cleared, the ramp is emptied and the channel recovers. Power at full scale is 204 nW.

## Spread shaper

**Input pair fully steered 150 mV above the intercept.** The first cut's gate-driven pair put 216, 332, 365, 374 and 377 Hz at 60 to 300 mV at typical, so the top steps rose by less than 0.5% of full scale. The pair is now a pfet_01v8_lvt well-input pair, each half in its own n-well on its input, which steers through the body effect over the whole 300 mV. At typical and code 14 (VINT = 0.55 V, core extracted) the high range now reads 71.7, 170.9, 253.1, 320.5 and 370.9 Hz, and the smallest step over both ranges is 13.6% of full scale (`make tuning`).

**Full-scale current moving 6.5% with VINT.** With the pair's gates on a fixed bias, the well-to-source voltage and so the steering changed with VINT, and the full-scale current moved by about 6.5% from VINT = 0.55 V to either end. The gates now sit on a source follower from VINT (nfet_01v8_lvt W=40 L=0.5 at 0.25 nA), so the pair's source follows VINT. The change is now 2.1 to 2.6% over the corners.

**Range ratio that moved with the supply.** RANGE first switched ib_tail by ten, which changed the shape of the steering between the ranges. RANGE now selects the shaper's output mirror, so the pair runs at the same 10 nA in both ranges. A low-range output made as a stack of ten and then eleven bank units gave ratios of 8.6, then 9.0 to 9.9 depending on corner and supply, because the stack's drain and the bank's drain sat at different voltages. Both outputs are now whole bank units in parallel (ten and one) under cascodes biased at two V_GS, which hold their drains near the bank's. The output current ratio was then 9.78 at tt, 9.84 at ss and 9.62 at ff, and it did not move with the supply.

**Range ratio 8.76 at fast_hot.** Once the high range was run at a 10 us step (see Benches), the rate ratio read 8.76 at fast_hot and 1.98 V (`make crossings`, core extracted), under the 8.8 that the ratio is centred on. Both output cascodes were W=2 L=4, so the low-range cascode ran at a tenth of the high one's current density, its output sat at 0.43 V against 0.36 V, and its unit gave 1.3% more current than a high-range unit. The high-range cascode is now W=2 L=8 and the low-range one W=0.42 L=16, a tenth of its W/L, so both outputs sit near 0.35 V, and the longer high-range cascode leaks 1 pA when off. The net membrane current ratio (the range_mirror bench, code 13, core extracted) rose from 9.69 to 9.83 at fast_hot, and the rate ratio now reads 8.90 to 9.00 over the corners (`signoff run signoff/watnel.toml`).

## Power-up and the one-shot's clear

**Latch left between its states after a clear.** In the channel fixture at typical and full scale with a 5 us maximum step, the second spike's clear left the one-shot latch at set = 0.69 V and set_b = 0.68 V for 2.4 ms, and the supply drew 2.5 uA. The ramp was emptied from set_n, which moves first on a clear, so timeout fell before set_b had risen. A first repair that emptied the ramp from set_b through a plain inverter still held the latch at its midpoint for 70 us with a 7 us step, because the inverter's trip point lay at the latch's own midpoint. The ramp's discharge switch is now driven through a high-threshold buffer of set_b (trips at 1.00 V at tt against a latch midpoint of 0.68 V), so the ramp is emptied and timeout is released only once set_b is well up. At 2, 3, 5, 7 and 10 us maximum steps every period then drew 114.8 nA in that run, with no midpoint hold.

**Reset started before the latch had flipped.** At ss with 1.62 V and a 10 us step, the reset began as soon as set crossed the plain set_n inverter's threshold, pulled the membrane down, dropped fire and left the latch half set. The rate read 365.9 Hz instead of 325.5 Hz. The set_n inverter is now the same high-threshold stage as the clear buffer, so the reset starts only once the latch has flipped.

**A spike at power-up.** While the reference was starting, the Schmitt trigger's unstarved gain stage let fire drift up, and the channel spiked 0.82 ms after the supply ramp at slow_cold and 0.34 ms after it at typical with 1.98 V. The gain stage is now starved from the same bias as the inverters, the first inverter's pull-up and the second inverter's pull-down are unstarved, and gate capacitors preset the one-shot latch to its clear state during the ramp. No power-up spike occurs at the three corners at either supply end in either range.

**Metastable latch in the fixture's operating point.** A `.nodeset` on the latch hid the power-up behaviour. The channel fixture now ramps the supply over 10 us at the start of every run, sets RANGE and TRIM at 20 us and steps the input at 3 ms, and the silent bench counts any spike after power-up.

## Layout

**Cascodes out of reach of their taps.** The bias block's wide cascodes (W up to 20 um) put parts of their diffusion farther from a substrate tap than the kit's latch-up rule allows. They are now drawn as parallel W=2 L=4 units beside the mirror units. The output currents moved by less than 0.4%.

**The resistor fault is seen by LVS.** The reference resistor drawn with half its legs was expected to pass LVS, because resistor bodies are not compared. netgen merges the series legs and compares their total length (1388 um against 2776 um), so LVS reports it. The extracted netlist is still simulated by the fault run, where ib_tail doubles (40.2 nA against 20.1 nA at typical). The trim search then stops at code 0, and rate_fs_high_extracted catches the fault in the channel's configuration with 422.3 and 439.9 Hz at VINT = 0.8 and 0.3 V, against at most 408 Hz. With the channel resized for the tile, the last `signoff run signoff/watnel.toml` reads 428.0 and 413.6 Hz at VINT = 0.3 and 0.8 V. The reading at VINT = 0.8 V lies only 1.4% over the limit, because the design is now centred on 354 Hz at code 13, so the catch rests on VINT = 0.3 V. The row runs at the typical corner only, so that is the one corner where it is caught.

**Start-up fault not caught at fast_hot.** With the start-up sense gate tied to the wrong node, the reference starts from leakage alone. reference_settling catches it at typical (7.33 ms) and slow_cold (10 ms, the run length), but at fast_hot the leakage starts the loop within 0.50 ms, under the 2 ms limit (the last `signoff run signoff/watnel_bias.toml`, with one tap on the reference). The design is not changed to catch it there.

**MIM vias outside the top plate's enclosure.** The shared capacitor drawing spread its via3 cuts from 0.2 um inside the capm edge, which on the membrane's 23 um and the one-shot's 18 um plates left the outer cuts 0.005 and 0.055 um inside met4 against 0.065 um (KLayout rule m4.3, 912 and 88 errors). The cuts now start 0.3 um inside capm. The bias block's 10 um plate gets the same cut array as before.

**Short-channel devices of the one-shot.** The shared device drawing put the source and drain metal of the L=0.25 buffers 0.04 um from the gate contact's metal against 0.14 um (m1.2), and their poly was too narrow around the gate contact (licon.8). The one-shot's script draws these two devices with a wider poly head and joins their source and drain on met2.

**Fire chattered on the drawn Schmitt trigger.** In the first drawing of the Schmitt trigger, fire, firebar and inv2p ran in the wiring channel beside the gain stage's sense node, with 0.95, 1.05 and 1.8 fF of coupling. At tt, 70 C and 1.98 V the falling edge chattered (falls at 7.8521 and 7.8548 ms with a rise between), which the schematic does not do. The two inverters now have a row of their own, and fire leaves the assembled channel on the side away from sense, where the coupling is below 1 aF.

**Tap-ring contacts too close on the one-shot.** The first VSS ring around the one-shot failed licon.2, ct.2 and mcon.2 (22, 10 and 20 errors), because each contact's centre was rounded to the grid on its own, which put neighbours 0.165 um apart on off-grid midpoints. The ring's contacts now start from one rounded centre and step by an exact pitch.

**A gate stub too close to a via pad in the Schmitt trigger.** Moving XMG's gate connection away from the gain node kept 0.14 um from the body tap's 0.23 um wire but not from its 0.26 um via pad (m1.2, one KLayout and eight Magic errors). The clearance is now taken from the pad.

**A new neighbour for the Schmitt trigger's sense node.** The first reordering of the gain row put gsupply on the channel track next to sense, which raised their coupling from 0.51 to 3.69 fF in the extracted block. Sense now takes the top track of each channel over a VSS shield track, and the coupling is 0.47 fF.

**Via2 cuts overlapping on the channel's tap-row straps.** The first drawing of the channel with tap rows failed m2.2, via2.1a_b and via2.2, because the strap positions were chosen for each tap row alone, so the rows on both sides of one channel put via2 cuts 0.17 um apart on the same VSS track. Each channel now has one set of strap positions, and each strap joins every tap row and VSS track that it meets.

## Benches

**Latch metastable in the operating point.** The whole-channel operating point settled on the one-shot latch's metastable point at slow_cold, and the channel then spiked 1 us into the run with the input below the intercept. The channel fixture now sets a `.nodeset` on the latch for its cleared state, the state in which the channel powers up.

**Intercept sweep that did not converge.** A DC sweep of the input with the Schmitt trigger and the one-shot attached needed gmin stepping at every point and ran for more than ten minutes. The intercept bench now holds the membrane at VDD/2 and finds where its current changes sign, which is the same point as the membrane's DC level crossing VDD/2, and loads the bias outputs with copies of the client diodes.

**Control variables in file names.** In ngspice's control language `$offset.txt` is read as the variable `offset.txt`. The tuning deck writes `{$offset}` inside a quoted string.

**A spike counted twice at ff, 70 C and 1.62 V.** In the first run of `make crossings` (core extracted), with a 20 us maximum step in the high-range runs, gear integration flipped the set latch 0.6 us into a spike, so the spike output fell and rose again 2 us later. The rate read 502 Hz at VINT = 0.3 V against 427 Hz from a 0.5 us run, with a range ratio of 10.4. The latch does not flip at 10, 5, 2 or 0.5 us. The high-range runs now use a 10 us step, at which the periods agree with the 0.5 us run within 0.3%. The low range keeps 50 us, where they agree with a 20 us run within 0.2%.

**Power at three maximum steps.** `make power-steps` runs the power bench at typical and code 14 with 10, 5 and 2 us maximum steps, with the core extracted. Every one of the ten periods draws 108.2 nA mid-ramp at each step, and the power reads 195.7, 196.2 and 195.8 nW.

**A spike split in two at 10 us.** With the core extracted and the other blocks from their schematics, the model bench's high-range run at 180 mV (typical, code 14, 10 us maximum step) showed a 3.2 us pulse and the whole spike 3.3 us after it, so the rate read 381.8 Hz where the tuning bench had read 253.1 Hz. The same deck at 5 and 1 us gives four whole spikes of 254 to 258 us, so the split comes from the integration. Every channel transient now checks its pulses, and a run with a pulse shorter than 50 us is repeated at half the step, at most twice. A split that stays would still reach the spike_pulse row.

**The latch stuck at its midpoint on the extracted channel.** On the assembled, extracted channel the one-shot's latch was sometimes left with both nodes at 0.69 V as fire fell, even at a 1 us step, so a spike ended after about 10 us and one typical run read 395 Hz instead of 386 Hz. The top-level runs now set reltol to 1e-4 with 1 us (high range) and 5 us (low range) steps, at which every spike stays whole and the periods agree with a 0.2 us run within 0.05%.

**One-shot bench stuck at power-up at fast_hot.** With the supply ramp written as one 10 us segment and a 10 us maximum step, the one-shot bench left the latch at 0.735 and 0.704 V for the first millisecond at fast_hot, and the same happened at 2 us. A 100 ns run shows the latch clear 5 us into the ramp. The bench writes the ramp as 20 segments of 0.5 us, which keeps the solver on the ramp, and all three corners then agree with 2 us and 100 ns runs within 2% in spike width.

**Low-range spikes cut short at a 50 us step.** With every block extracted, the low range's spikes at fast_hot, 1.98 V and VINT = 0.3 V read 120 to 178 us within one run, against 180 us in the high range and 177 to 182 us at 20 and 10 us steps, because the one-shot's ramp tripped early between the solver's long steps. The low-range rate read 52.20 Hz against 52.00 Hz at 10 us, which put the range ratio 0.3% low. The full-scale runs of the rate rows now take 20 us in the low range (52.03 Hz), and the curve runs, whose figures have margins of percent, keep 50 us.

**Trim code at the top of its range at slow_cold.** With every block extracted the membrane node carried 4.59 pF at typical against 4.32 pF on the schematic (the wiring, the Schmitt trigger's input and the MIM units' own perimeter), and the Schmitt trigger's trip delay grew from 12 to about 40 us. The searched codes rose to 17, 31 and 6 at typical, slow_cold and fast_hot, so a slower die at slow_cold could not have been trimmed up to 375 Hz. The membrane's MIM units went from 23 x 23 to 22 x 22 um, and the codes are 14, 27 and 3.

**Range ratio under its centred floor at fast_hot.** With every block extracted the range ratio read 8.79 at fast_hot, 1.98 V and VINT = 0.3 V, against the project row's 8.8. The longer trip delay lengthens the refractory time that both ranges share, which pulls the ratio down, and the smaller membrane then moved fast_hot to code 3, where the one-shot's current and with it the spike width follow the lower code (8.75). The one-shot's ramp capacitor went from 18 x 18.3 to 16 x 16 um (660 to 525 fF), and with the low range at a 20 us step the ratio reads 8.82 there.

**`make tuning` stopped on a fresh machine.** In a clean clone with an empty HOME the main job stopped with "layout of watnel_bias: there is no file build/gds/watnel_bias.gds", because the target simulated the configuration's extracted blocks without drawing them first. Every make target that simulates now depends on `layout`, which installs the Python packages first.

## Margins

**Trim codes off-centre and the low range short of its margin.** With the trim target moved from 375 to 355 Hz and the one-shot's ramp capacitor cut to 12 x 12 um (a spike of about 143 us at typical, to lift the range ratio), the first full sign-off run searched codes 10, 21 and 1 at typical, slow_cold and fast_hot, so fast_hot sat one code above the bottom of the trim and typical outside 13 plus or minus two. The low range read 32.9 Hz at slow_cold, 1.62 V and VINT = 0.8 V, 9.7% above its 30 Hz limit, because the shorter spike had raised the range ratio to 9.04 to 9.27, which lowers the low range at slow_cold as much as it helps the ratio at fast_hot. The ramp capacitor is now 14 x 14 um (about 410 fF, a spike of about 180 us at typical), which balances the ratio at fast_hot (9.00) against the low range at slow_cold (33.2 Hz), and the membrane's MIM units went back to 23 x 23 um, which puts the codes back at 13 or 14, 26 and 3.

**The typical search kept the upper code.** With the target at 355 Hz the search at typical kept code 14 (359.26 Hz, 4.26 Hz away, against 350.64 Hz at code 13, 4.36 Hz away), and rate_fs_high_extracted read 367.2 Hz at VINT = 0.3 V, exactly 10.0% below its 408 Hz limit. The target is now 354 Hz, the middle of the 300 to 408 Hz window, where code 13 is the nearer. A code step is 2.4 to 4.7% of the rate, so the margins of the rate rows move by up to half a step with the code that the search keeps.

## Model

**Leak bias from the one-shot's line, caught by the model.** The planted fault `tests/faults/leak_wiring.patch` takes the membrane's leak bias from ib_oneshot in the slice netlist. The leak diodes then share the one-shot's 1 nA, so the leak stays the same in both ranges and the one-shot runs on part of its current, while the block benches that build the model never see the wiring. In the last `signoff run signoff/watnel.toml` model_agreement read 69.9, 70.2 and 71.1% at typical, slow_cold and fast_hot against at most 5%, with the low range worst (against 14.1, 15.7 and 9.3% in the high range), so the fault is caught at every corner. The miswired channel is silent at 60 mV in the low range, where a correct one fires at about 8 Hz.

**Schmitt trigger bench fired twice on the slow ramp.** At slow_cold the model's Schmitt trigger bench stopped with fire rising twice on the 0.04 V/ms ramp. The second rise came 40 ns after the first, with a fall between, as the solver stepped fire back across VDD/2 while it switched. The bench now takes fire's first rise as the trip and treats a rise within 1 us of it as the same edge. A later rise still fails the bench.

**Membrane leak read wrong at the trigger's trip point.** In the records at fast_hot, 1.98 V and 27 C the low range read 0 Hz. The membrane's DC sweep carried the Schmitt trigger on the node, and at 0.9 V, at its trip point, the sweep ended on a solution with −0.9 nA in the hold source, which made the net current negative below V_H. The trigger's input draws no DC current, so the DC sweeps now run without it, and the capacitance points keep it. The same point then gives 44.8 Hz, between its neighbours.

## Afferent tile

**Channels of one tile 7.5% apart.** The channel's mirrors were sized for one die trimmed on its own, so a tile on one trim code spread its channels' full-scale rates by 7.53% (sigma over mean, pooled within 11 tiles, schematic, typical, code 13, high range). Runs with the mismatch of one device group on at a time, through the kit's `mult` parameter, put 5.41% on the membrane's copy of the input current, 5.57% on the shaper's tail source, 1.50% on the Schmitt trigger, 1.24% on the bank and its high-range outputs, 0.86% on the tap, 0.78% on the pair and its loads, 0.61% on the one-shot and 0.43% on the leak mirror. Each group was then resized with its W/L kept (doc/sweeps.md, rate spread). The same runs on the first resized schematic put the membrane copy at 1.35%, the bank at 0.54% and the whole tile at 2.11% (9 tiles), before the tail source and the tap grew once more.

**Schmitt trigger slow to hold its sense node at power-up.** The Schmitt trigger's threshold spread 2.7% with its W=0.5 L=4 and W=2 L=4 load mirror, the largest share after the two big groups. Standard-Vt load devices (W=2 and 8, L=16) cut it to 0.7% with an ideal bias, but the extracted tile then spiked on every channel 0.7 to 0.9 ms after the supply ramp at typical: the standard-Vt load needs 0.9 V of swing on pbias, which four large gates and a 0.8 nA pull-down took that long to reach, and the sense node drifted low meanwhile. Low-threshold devices of the same size settled faster, but at ff, 70 C the long L=16 load leaked too little to hold sense up in the first 40 us after a 10 us ramp, and XMG lifted gain into a spike with vmem at 7 mV, at a 0.2 us step too. Short L=4 devices held sense up but starved the gain stage or, with W=1 L=8, failed at fast_hot again. The load is now W=2 and W=8, L=16 lvt, and a 32 fF MIM capacitor from sense to vdd (XCS) carries sense up with the supply. No spike occurs from 10 us or 1 ms ramps at any corner. The capacitor adds about 50 us to the trip on a 0.35 V/ms ramp, which the trim absorbs, and the threshold spreads 0.89% (20 samples, ideal bias).

**Low-range leak bias past 2 ms.** Leak mirror units four times larger (W=2 L=20) quadrupled the gate load on ib_leak, whose low-range current is one 0.2 nA tap unit, and with four taps on the reference the low-range ib_leak settled in 2.15 ms at slow_cold after a 10 us ramp. The units are now W=1.5 L=15 (1.69 ms).

**The assembled channel's drops over the widened blocks.** With the larger units the shaper grew from 148 to 208 um and the membrane from 146 to 211 um. The tap's three outputs, which rose straight past the shaper's right end, then crossed it, VIN, VINT and RANGE dropped through the shaper's new tail-source row, vmem through the Schmitt trigger's and ib_oneshot through the one-shot's mirror row, and the risers past the shaper came 0.04 um from the membrane's drops on via3. The tap's outputs now rise as risers past the shaper, the drops step into the gaps between device groups or past the block, and the one-shot sits left of the membrane in its row.

**A one-shot latch flipped by a long step at power-up.** The tile's start-up deck first ran with full slices at a 20 us maximum step, and at ff, 70 C gear integration set a one-shot latch 40 us into a 10 us ramp with no fire (a spike on SPIKE0 that a 5 us step does not give). The start-up deck now holds the taps with copies of their clients' diodes, and the tile bench, which runs whole slices, repeats any run with a spike before its input step at a tighter reltol and step.

**Neighbours out of step.** The tile bench's first cut put each neighbour at its own intercept, so the three aggressors fired out of step and every aggressor spike cost the whole tile its small steps: the silence run took 257 s of CPU at typical. The neighbours now share one intercept and fire together, which also gives the victim their largest kick.

**Crosstalk read from a step that was too long.** To save CPU time the crosstalk runs were tried at twice the usual maximum steps (20 us in the high range), on the reasoning that both runs of the comparison share the step's error. They do not: the neighbours' spikes change the steps that the solver takes, and the victim's rate at fast_hot moved by 0.82% between the quiet and the busy run, where the same pair reads 0.088, 0.173 and 0.068% at 10, 5 and 2 us (the victim's rate alone moved by 0.75% from 10 to 20 us). The crosstalk runs are back at 10 us (high range) and 50 us (low range).

**Bias lines swapped at one slice, caught by the tile's function.** The planted fault `tests/faults/tile_lines.patch` swaps nbias and ncasc at the third slice of the tile netlist, a slip of the port order. That slice's tail units and turn then take the cascode line on their gates and the bias line on their cascodes, and run at a larger current. In the last `signoff run signoff/watnel_tile.toml` the search on the two middle channels still kept code 13 (353.79 Hz), and at full scale the third channel read 483.6 Hz in the high range and 53.03 Hz in the low range against 353.73 and 38.89 Hz for the other three, so function_typical reads 0. A search on the mean of all four would have put the three good channels about 8% below the 354 Hz target (a hand estimate from the search's rates at code 13, not a run).

**Slice blocks too large for the tile's area goal.** The matching of four channels on one code needed larger devices: the tap's units four times their former gate area, the bank's six times, the shaper's tail source and the membrane's copy series pairs of long devices. The blocks of one slice grew from 27,685 to 38,019 um2 (signoff's area_um2 figures of the block configurations), and the assembled channel from 52,047 to 80,316 um2. The tile's area goal of 20,000 um2 per channel cannot then be met by compacting the wiring. It stands with the tile's drawing in signoff/pending (layout-tile), where the blocks' own floor plans must shrink too.
