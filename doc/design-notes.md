# Design notes

Failures met while building the first cut, each with its cause and fix. All
runs are schematic runs at tt unless a corner is named.

## Comparator

**Decisions repeated the previous one.** A NAND set-reset latch loaded the
StrongARM outputs by an amount that depended on the state it held, so a
1.17 mV input repeated the last decision. Matched inverters now take the
StrongARM outputs first and feed a NOR latch.

**Trim step error at the major carry.** One minimum switch a bit carried up to
16 units, and its drop lowered the heavy bits, so the 15 to 16 step was
1.92 mV while the others were near 2.09 mV. One switch a unit fixed the
weights but added output capacitance. Each bit now has one steering pair
scaled to its unit count.

**Gain and time constant could not both be met with plain loads.** W2 = 0.8 W1
loads carrying the whole side current gave a gain of 5. PMOS bleeders now carry
about 90% of each side's current, which gives 10.2 V/V at 4.8 ns. The margin is
thin: the bleed ratio sets the load current, and the large-signal recovery is
slow.

**Bench faults.** A CMP load inverter had its output on ground (250 uA of
supply current). The operating point also leaves the set-reset latch
metastable, and a nodeset did not settle it, so every comparator bench fires
LATCH once before it measures.

**Codes below mid-scale read one low.** In the first whole-macro transfer run
every level below about -10 LSB converted one code low, while the positive
side was exact (-0.1 V gave 105). During the first decision the preamplifier
is saturated by the full held input, and its outputs leave charge on the DAC
gates through Cgd. When FLIP swapped the DAC gates between the top plates,
that charge went to the other plate: the DAC read 253.3 mV against 255.7 mV
for the same step with FLIP low (0.5 LSB). A 3.7 ns equalisation of the
preamplifier outputs now follows each strobe, FLIP reaches the crossbar
2.8 ns after the edge, inside it, and the CDAC delays C6 to 3.9 ns, after the
swap. The two steps then agree within 0.15 mV and -0.1 V reads 106. Two
attempts on the way did not work: delaying C6 alone changed nothing, and the
equaliser with FLIP delayed but C6 not made it worse (7.7 mV), because a DAC
gate that changes plates after the step carries its Cgs times the step across.

**Preamplifier time constant.** The equaliser adds load to the outputs, and
the time constant is 5.07 ns against the 5 ns budget (preamp bench, tt). The
residue at the strobe after a full-scale step is 0.03 mV, because the
equaliser clears the outputs at every clock edge. The preamp bench strobes
LATCH where the residue steps, as the converter does.

**Power-down leakage.** 0.59 uA at ff_hot against 0.5 uA (pd bench). Split by
block in a hand run: sampler 0.107, CDAC 0.202, comparator 0.278 and bias
0.001 uA, all subthreshold leakage of switch drivers and switches. In the
comparator the bleeder bias node floats up towards VDDA - |Vt| in power-down
rather than being pulled to VDDA. Not fixed in the first cut.

## Sampler and CDAC

**DAC step of 8.5 mV instead of 270 mV.** Internal nodes named rh, rl and flip
were the ports RH, RL and FLIP, because ngspice ignores case, so the switch
drivers drove the reference rails. The nodes are now rh_on, rh_off, exchange
and exchange_b.

**Mid-rail switches nearly off at ss_cold.** At 1.08 V and 0 C a 1 um TG
measured 80 kohm at 0.55 V. The input TG's PMOS well now follows the input,
which makes it about 2.5 times stronger, and the hold and reset switches are
wide PMOS devices (48 um).

**Hold-node leak with the switch well on VCM.** With the hold and reset PMOS
wells on VCM, the well junction leaked 1.3 mV/us off a hold node at 0.83 V at
ff_hot. The wells are on VDDA and the PMOS is twice as wide, which moved
tracking at ss_cold from 1.67 to 1.78 ns.

**Input TG opened too soon after the hold switch.** The margin was 0.08 ns at
tt. Two more delay stages, four of them at L = 0.4 um, give 0.46 ns.

**Shorting the input plates for common-mode immunity.** To keep the hold nodes
at VCM whatever the input common mode, the two input plates were shorted to
each other after sampling instead of being driven to VCM, with the input PMOS
wells on VDDA. A 30 mV common-mode shift then moved the hold-to-DAC common-mode
difference by only 1.6 mV (against 25 mV with the plates driven to VCM). But
the input TGs' turn-off charge now stays on the floating plates. It put the
hold common mode 23 mV off at zero shift and made the gain ratio 0.995 instead
of 0.9999, and the weaker PMOS raised tracking at ss_cold to 2.46 ns. The
change was not kept. The input common-mode error stays open (sampling bench,
hand runs at tt and ss_cold).

## Conversion control and co-simulation

**Every clock counted twice.** The first input bridge of the controller had a
dead band (0.45 to 0.55 vdd) to keep the operating point from alternating.
Between the thresholds the bridge reports unknown, and Verilog takes both 0 to
x and x to 1 as a posedge, so the controller counted each clock edge twice at
reltol = 1e-4 (where time points fell inside the band) and once at 1e-3. The
bridge now has a single threshold at vdd/2, and the converter decks start
with uic, which skips the operating point. measure.py also fails a run whose
sampling edges are not exactly one conversion apart.

**Operating point never converged.** With the logic in the loop, the
operating point alternated between the analog and event-driven solutions at
the decision input until ngspice gave up, after six minutes. The converter
decks use uic and start with the macro powered down or waking.

**Converter decks too slow.** A 6.75 us run took 230 s with reltol = 1e-4 and a
0.5 ns output step, which caps the internal step. The decks use the default
reltol and a 2 ns output step: 141 s, with the same codes.

**Shared net on two output pins.** flip and sel_rl[6] are the same function,
so Yosys wrote one net for both, and a SPICE subcircuit cannot give one net
two pins. The synthesis script inserts a buffer (insbuf), and the netlist
converter refuses any port-to-port alias.

**Kit cell models in Icarus.** Icarus rejects their specify blocks, and with
specify removed the delayed_* signals are undriven, so every output goes X.
The logic test makes a zero-delay copy that ties each delayed_X to its pin.

**Only one Icarus co-simulation in a deck.** A second d_cosim instance fails
even with another .vvp. A deck that needs the controller and the trim tester
uses one top (trim_station) that holds both.

## Benches

**Power bench stopped with "timestep too small".** With the logic as
standard-cell transistors the run stopped at the REFP pin during the wake,
at reltol 1e-3 and 1e-4 alike, with a 2 ns output step. It runs with a 0.5 ns
output step.

**Two sources on one node.** The first trim_macro deck named the tester's
trim outputs like the harness's own trim sources, so two voltage sources
drove each node and the matrix was singular at the first time point.

**Comparisons read as redirects.** In an ngspice control block, `>` is an
output redirect, so `let code = (v(trim4) > 0.6)` failed with "ambiguous
output redirect". The offset bench uses `gt`.

**A figure printed twice.** The trim tester prints trim_code itself, so the
offset bench's own figure of the same name was read twice and refused. The
bench reads tester_code.

**Verilator benches failed in a fresh clone.** Verilator does not make a
missing parent of its -Mdir, and build/verilator only existed in the working
tree. The logic test makes the folder first.

**Offset bench ramp too narrow at large residues.** One sample of 16 (trim
code 20) had its transition at -0.5 V input 8.2 mV off at 0 C and 1.08 V,
beyond the +-8 mV ramp, and the bench stopped. The large-residue ramps now
span +-16 mV; the zero-residue ramp keeps +-8 mV in 0.4 mV steps.

**Preamplifier residue at ss_cold.** 4.47 mV at the strobe after a
full-scale step, against 0.47 mV (preamp bench). The output time constant is
8.0 ns at ss_cold, and the output has not recovered from saturation 23 ns
after the step, although the equaliser pulse (4.3 ns) and the crossbar swap
(2.1 ns after it starts) keep their order there. Not fixed in the first cut.

**Hold-to-DAC common mode at ff_hot.** 1.51 mV against 0.5 mV (sampling
bench), against 0.38 mV at tt: the hold nodes and the top plates leak apart
at 85 C. Not fixed in the first cut.

## Second cut: mismatch, common mode and power-down

**Gate settling behind the interchange.** With 96 um^2 input devices the
first cut's 1u/2u crossbar switches left each gate settling with about 9 ns
at ss_cold, so the preamplifier time constant read 23 ns and the residue
36 mV (preamp bench). The switches of both crossbars are 12u/24u now, with
their own FLIP drivers after the slow delay chain, which would not drive
them. The same switches also set the DAC settling that the sampling bench
sees: with 1u/2u switches the top plates overshot by 3.2 mV and settled in
10.7 ns at tt and 15.5 ns at ss_cold.

**Noise and time constant pull against each other.** The input devices'
drain capacitance dominates the output node, and their 160 fF of
gate-to-drain transcapacitance passes broadband noise above the pole. Doubling
the tail to 24 uA fixed the noise at tt in a first try but not at ss_cold or
ff_hot. At ff_hot the gain falls to 6.75 because the bleeders approach triode
(outputs near 1.0 V). Loads of L = 0.6 um raised the ff_hot gain to 8.1 and
cut the noise to 356 uV, but made ss_cold worse (time constant 6.5 ns, residue
1.3 mV), so they were not kept. Still open (schematic: 328 uV at tt, 444 uV at
ff_hot, time constant 5.26 ns at ss_cold).

**Tail leakage in power-down.** The 24 tail devices at NBIAS = 0 leaked about
12 nA each at ff_hot into the loads and inputs, which took the comparator and
bias from 0.307 to 0.518 uA in a hand run. A PMOS header switched by EN now
feeds the loads, bleeders and the bleeder bias diode, and the bleeder bias is
tied to that rail in power-down: 0.126 uA.

**Trim search ended below zero.** The binary search keeps a trial bit on a
majority of ones, so it settles on the highest code below zero. A half-step
unit now steers to outl while TEST is high and to VDDA while TEST is low, so
the search ends within half a step of zero and the end codes stay at +-15.5
steps (trim bench: half step 0.978 mV at tt, 0.997 of half the 15 to 16
step).

**Common mode of the CDAC input sampling.** With CDAC input switches twice as
strong per unit capacitance as the sampler's, c was 0.45 to 0.54 mV at ff_hot:
the two sets of bottom plates recovered at different rates from the switch
charge at the sampling instant. Matching their time constants to the sampler
plate's gives 0.04 to 0.18 mV over the corners and VCM +- 25 mV (sampling
bench, schematic, before the final crossbar size).

**Attenuation at ff_hot.** A 12.2 fF unit gave a = 0.738 at ff_hot, where the
MIM is 10% low and the input gates are largest. The unit is a 3.1 um square
(14.9 fF), so Cs is 1.91 pF a side.

**Tracking at ss_cold.** The 500 ohm source alone gives about 1.9 ns with
twice the capacitance (sampler and CDAC input sampling), and the hold and reset
switches at VCM add the rest. Wider input switches and 96 um hold PMOS devices
brought it only from 3.53 to 3.27 ns. Still open.

**Power-down footers.** A thin-oxide NMOS leaks about 10 nA/um at ff_hot almost
regardless of length, so wide stacked footers saved little, and small long
ones are used. A version that kept the hold switches on in power-down leaked
94 nA through a 32 um PMOS and was dropped.

**Figures from the wrong netlist.** Once the comparator had its layout key,
every bench without --schematic ran the extracted comparator, and a layout
drawn from the first-cut netlist gave a preamplifier time constant of 41 ns.
The layout is now built by make from the current netlist before every
sign-off run.

**Wiring capacitance of the drawn comparator.** The first drawing put about
270 fF on each preamplifier output. Moving the sensitive nets to the tracks
nearest their rows cut it to 207 fF; the rest comes from long Metal3 tracks
to the trunks and from Metal2 risers at minimum space. Still open.

**Extracted latch decided on its own asymmetry.** With the drawn comparator's
extracted netlist the StrongARM pulled decl low first whatever the input
(latch bench, tt), and every production trim ended at code 0. The channel
router put complementary nets on neighbouring tracks (decl to decr 44 fF, set
to reset 39 fF) and loaded them unequally (decr 16.7 fF to VSSA, decl 5.4 fF).
Mirrored track order with spare tracks between the pairs cut the couplings
below 13 fF, but the latch still failed. The larger cause is timing: each
stage of the equaliser's delay chain (0.3/1.5 um inverters) carries 90 to
96 fF of wiring, so the output short lasts until the strobe and the outputs
are equal when the latch fires. The delay stages and the output nets must be
placed next to the devices they drive. Until then the macro rows run on the
comparator schematic.

**Metal1 minimum area.** The first DRC run of the drawn comparator found 156
M1.d errors on the Via1 pads of narrow devices (0.084 um^2). The pads are
0.34 um tall now.

**Aperture delay grew with the power-down gating.** The sampling bench's
aperture delay moved from about -1 ns to -2.6 ns at tt and -3.9 ns at
ss_cold once the hold and track drivers were gated by EN and sized for the
larger capacitors. The twelve-code sine slews up to 1.48 mV/ns, so at ss_cold
the sample nearest a zero crossing is taken about 1.2 LSB away from where the
ideal quantiser samples it, and twelve_codes reads 2 LSB at tt and ss_cold
(limit 2). The driver chain is still to be shortened.

## Third cut: the preamplifier at the corners (reverted)

**Residue at ss_cold, bleeder bias kick.** On release from saturation the
bleeders' gate charge kicked pbias by about 40 mV, so the output common mode
rose to about 0.84 V and took some 50 ns to return, dragging the differential
output with it (hand residue runs, ss_cold). Three reference copies now stiffen
pbias. A 0.6 pF capacitor on pbias instead made it worse (1.33 mV), because
the recovery got longer.

**Residue at ss_cold, gate settling.** When the 3.7 ns equaliser pulse ended,
the held gates still carried 17 mV of differential error, and the outputs
overshot to about 0.13 V and had not recovered by the strobe. Eight slow
stages in the delay chain (a 7.5 ns pulse at tt, 9.0 ns at ss_cold) give
0.18 mV, against 0.43 mV with six (preamp bench, ss_cold).

**Equaliser at low common mode.** With the outputs near 0.3 V the PMOS
equaliser did not conduct at ss_cold. Keeping the output common mode up
avoids it, and an NMOS equaliser made no difference.

**Gain collapse at ff_hot.** With 0.3 um loads the bleeders had 0.34 V across
them and sat in triode, so the gain fell to 6.7 (noise bench, ff_hot). Loads of
L = 0.6 um hold it at 7.1, and the bleeders are 7.5u/1.5u to stay saturated.

**Gain tied to the bleed ratio.** The loads carry only the remainder of each
side's current, so small changes of the bleeder mirror move the gain by 10 to
40%. Going from three bleeder references to one dropped the tt gain from 8.5 to
7.4, and a larger trim unit current lowered it from 8.67 to 8.32.

**Noise at ff_hot.** At tt the noise splits into the bleeders 32%, the four
input devices 35% (about a quarter of it induced gate noise), the loads 18%
and the switches 6%. A tail of 40 units (40 uA) brought tt to 296 uV, but
ff_hot stays at 370 uV after three recorded attempts: 372 uV with a bleeder
diode of 1.53 um, 381 uV with 42 tail units and one bleeder reference, and
370 uV with a diode of 1.5 um. Doubling the interchange switches changed
nothing, and a drop resistor feeding the loads reached 315 to 322 uV but
pulled the ss_cold outputs to 0.47 V and the latch decision to 12 ns. Meeting
300 uV at ff_hot needs about 25% more input transconductance than the power
room allows, or another load scheme.

**Trim bench on a step change.** When a trial sizing moved the trim step to
1.43 mV, the codes outside the bench's +-5 mV windows failed to measure and the
range read 2.5e-7 mV. The row failed, but the message did not say why.

**Third-cut preamplifier reverted.** The preamplifier above met its time
constant and residue at ss_cold and the noise at tt, and the offset bench
passed on samples 1 and 2. In the CI run of the whole offset row (16 samples,
4 conditions) 7 of the 57 runs that finished before the run was stopped
failed, all at 1.08 V and 5 of them at 85 C: the thresholds near +-0.45 V
left the +-7 mV ramps (samples 6, 7, 10, 12 and 14; top thresholds down to
-6.6 mV where they were measured), and the untrimmed ramp of sample 16 missed
too. So the 40 uA tail
gave up d, the main figure of the SNDR budget, at low supply, for the time
constant and the noise. The comparator is back at the second cut (24 uA
tail), and the time constant, residue and noise rows stand in
signoff/pending with that design's figures. A next try must keep the tail's
headroom at 1.08 V.

## Third cut: the sampler and the CDAC at the corners

**Tracking is set by the input node.** The sampler and the CDAC input
sampling both hang behind the 500 ohm source, so tracking is roughly
(500 + R/2) 2C. At ss_cold the mid-rail switches measured 222 ohm (input TG),
461 ohm (hold switch) and 906 ohm (CDAC bit 6 input switch). Once a pair
switch across HOLDP and HOLDN (and the same across the top plates) carried the
differential tracking current, the CDAC path was as slow as the sampler's and
had to be widened too. Three recorded steps at ss_cold: the pair switch at
96u/16u gave 3.17 ns, doubled input switches 3.005 ns, and the pair switch at
128u/24u 2.979 ns (sampling bench, schematic). The switches to VCM now only
hold the common mode (4u and 24u).

**Wider bit 6 drivers delayed C6.** They loaded the last slow delay stage and
moved C6 1.3 ns later (DAC settling at ff_hot 6.48 to 6.93 ns). The chain now
ends in two fast stages after six lightly loaded slow ones, and the plates
start moving 0.4 to 0.6 ns after the crossbar gate crosses mid-supply at every
corner, never earlier than before. DAC settling is 7.87 ns at ss_cold.

**VCM pin current in power-down.** In power-down the top plates float, and
each comparator input drew about 59 nA from them. The floating nodes drooped
about 30 mV/us, and with the plates on VCM that droop was fed through Cs from
the VCM pin (0.206 uA of the 0.525 uA, pd bench, ff_hot). The sampler plates
and the CDAC bottom plates now float in power-down as well, which gives
0.454 uA with the second-cut comparator. The floating nodes sit lower, so
the CDAC draws more junction leakage from VDDA.

**Off-state leakage grows with length.** A hand DC run at ff_hot and 1.32 V
gave 1.9 nA for a 1 um wide NMOS at L = 0.13 um and 12 to 13 nA at 0.5 to 1 um
(a 4u/0.4u device 63 nA). The second-cut note that leakage is almost
independent of length was wrong for these models, so footers are minimum
length.

**Attenuation at ff_hot.** Each hold node carries about 0.70 pF at ff_hot, of
which the comparator input gate stand-in is 466 fF (184 fF at tt). The switches
above lowered a from 0.711 to 0.695. Reaching 0.74 needs about 2.2 pF for Cs,
and the source alone would then give about 2.4 ns of the 3 ns tracking budget
at ss_cold, so a and tracking cannot both be met with this input stage. The
stand-in ties the input devices' source and drain to 0.45 V, while the tail
sits at 0.26 to 0.35 V in the comparator, so the bench may misstate the gate
load at ff_hot.

**Tracking below VCM.** With the input common mode 25 mV below VCM the
tracking at ss_cold was 3.09 ns against 2.98 ns at VCM (sampling bench,
schematic, 599b2eb), and all of it came from the middle level, 0.575 V. Near
mid-rail at 1.08 V the input switches' NMOS devices are almost off, so the
PMOS devices carry the current. The CDAC input PMOS had its well on VDDA, and
the body effect made bit 6's switch 457 ohm at 0.6 V and 697 ohm at 0.575 V,
against 111 and 141 ohm for the sampler's TG, whose well follows the input
(hand DC runs, ss_cold). Making either PMOS 1.5 times wider left the middle
level at 3.09 ns. The CDAC input PMOS wells are now on VCM, like the VCM
switch wells, and forward-bias by at most about 0.33 V. Tracking at ss_cold
is 2.95, 2.90 and 2.85 ns at VCM - 25 mV, VCM and VCM + 25 mV. The other
sampling figures and the power-down current stay where they were within the
benches' resolution (sampling and pd benches, schematic, 8c6a704,
doc/attempts/tracking_common_mode_1.md).

## The sampling bench on the comparator itself

**Attenuation with the comparator as the load.** The sampling bench loaded
the hold and DAC pairs with a stand-in whose input devices had source and
drain tied to 0.45 V, so they sat at Vgs = 0.15 V. In the comparator the tail
sits at 0.26 to 0.35 V, the devices run near Vgs = 0.3 V and carry more gate
charge. With the real comparator and bias behind the analog core as the load,
a drops to 0.711 at tt (from 0.783), 0.731 at ss_cold (from 0.83) and 0.677
at ff_hot (from 0.695), sampling bench, schematic, b8d9f34. A 10 mV input
gives 0.678 at tt and 0.655 at ff_hot (hand runs), so near a decision the
attenuation is lower still. Three recorded attempts (doc/attempts) show that
a Cs large enough for 0.74 (about 2.6 pF) costs about 2.8 ns of the 3 ns
tracking budget at ss_cold from the 500 ohm source alone, and wider switches
bought nothing. The budget or the input stage has to change at the level of
the architecture.

**DAC settling with the comparator as the load.** The MSB-1 step saturates
the preamplifier while the hold pair sits at zero. Its tail, outputs and
bleeder bias then recover slowly (pbias is kicked by 28 mV at ss_cold and
takes about 50 ns to return), and that recovery reaches the floating top
plates through the input gates' Cgs and Cgd, moving them by 0.5 to 1 mV after
the array itself has settled. dac_settling reads 9.54 ns at tt, 22.7 ns at
ss_cold and 8.02 ns at ff_hot against 8 ns. The stand-in hid it because its
sources and drains were fixed. On the comparator's effective input (DAC
difference minus hold difference) the settling is 7.1 ns at tt and 11.6 ns at
ss_cold (waveforms of the same runs). The row stays on the top plates and is
listed.

Three attempts followed at ss_cold (doc/attempts/dac_settling_1.md to _3.md).
Three bleeder references made pbias return about three times faster but
left the settling at 22.2 ns: the low-side output and the tail node still
crept, and the on input device, near triode, carries both to its plate.
Each bleeder gate behind its own 200 kohm kept the kick off the low side and
met the row (5.76 ns), but the kicked gate then took tens of nanoseconds to
return, and the residue after a full-scale step grew from 0.83 to 29.6 mV.
Diode clamps from the outputs to the tail lowered the high output only to
0.97 V and pushed their current into the tail node (22.0 ns). All three were
dropped; a cascode over the bleeders or over the input devices is what is
left, and it needs a new drawing of the comparator.

## The second-cut preamplifier retuned for its time constant and residue

**Time constant against gain.** On the second-cut preamplifier the time
constant tracks the gain: about 0.54 ns per unit of gain at ss_cold over every
sizing tried (preamp bench, ss_cold, hand runs). Meeting 5 ns there needs a
gain of at most about 9.3, against 9.7. Three bleeder references with a
1.5 um diode made the bleeders mirror more (gain 12.3, 6.4 ns), and a cross
load ratio of 0.6 to 0.73 met the time constant but pulled the ff_hot gain
down to 4.6 to 5.7 and the ff_hot noise up to 468 to 525 uV. With one
reference, a bleeder diode of 0.53 um instead of 0.5 lowers the bleed by about
6%: the gain at ss_cold falls to 8.8 and the time constant to 4.88 ns, and the
ff_hot gain stays at 6.7. The noise, which follows the gain, rises from 444 to
453 uV at ff_hot and from 328 to 347 uV at tt; comparator_noise was already out
of reach.

**Residue after the equaliser.** The residue 23 ns after a full-scale step
follows the gain the other way: with less bleed it rose to 1.25 mV at
ss_cold. Lengthening the output equaliser's delay chain from four slow stages
to eight took it to 0.40 mV (0.52 um diode), and ten to 0.25 mV (0.53 um
diode, ss_cold): the outputs are held together while the DAC steps and the
gates settle behind the interchange. The pulse is now 9.5 ns at tt and
11.3 ns at ss_cold (hand runs of the preamp deck), so the preamplifier still
has about 20 ns to amplify before the next strobe. On the drawn comparator's extraction the time constant is
still 10.3 ns at tt, so the macro rows stay on the schematic.

**The retune at nominal devices only.** Both rows are judged on nominal
devices. Over the offset row's 16 mismatch samples at ss_cold (preamp bench
at trim code 16, hand run of `signoff sim ... --samples 16` on commit
001c315) the gain spans 6.6 to 12.5, the time constant 3.80 to 6.33 ns and
the residue 0.08 to 2.86 mV, so 4 samples miss the time constant and 10 the
residue. Before the retune the spans were 4.05 to 7.19 ns and 0.38 to
4.32 mV. The gain follows the bleed ratio, which a few percent of mismatch
between the bleeders and their diode moves a long way, and the residue was
read at code 16, not at each sample's trimmed code. Listed in
signoff/pending (preamp_mismatch).

## Third cut: the drawn comparator

**Kickback on unequal outputs.** With outl at 32.4 fF and outr at 36.5 fF of
wiring, the strobe's kickback pulled the outputs from 8.2 mV apart to 1.2 mV
within 0.8 ns and decr fell first (latch bench, tt, extracted). A
mirror-symmetric latch cluster with mirrored tracks and jumpers for every
complementary pair fixed it. The latch now decides in 1.29 ns at tt and
5.06 ns at ss_cold on the extracted comparator.

**Wiring.** Rows by function, loads mirrored about the equaliser switch, input
drains facing each other and local Metal4 jumpers instead of trunks cut the
preamplifier outputs from 207 and 210 fF to 35 and 39 fF, the latch nets to
7 to 14 fF, and the whole cell's wiring from 3845 to 1269 fF.

**Preamplifier time constant on the extracted comparator.** It is 10.9 ns at
tt and 11.6 ns at ss_cold (preamp bench, extracted, before the third-cut
preamplifier), and the same devices without the wiring give 4.9 ns. The
output node has only about 45 fF of its own, so every femtofarad of wiring
adds 0.1 to 0.15 ns. Three placements gave 19.1, 10.4 and 10.9 ns, and the
last is kept because the second fails the latch. The macro's transfer bench
on that extraction read 2 LSB against 1, with the full-scale codes off in the
way that a slow recovery gives. The preamplifier must be sized with about
40 fF a side in its budget before the macro rows can run on the drawing.

**Preamplifier sized for its wiring (a trial).** On the retuned second-cut
preamplifier's extraction, removing every wiring capacitor gave 4.4 ns at tt,
removing only those of the two outputs 5.9 ns, and removing only those of the
trim unit nodes 7.8 ns, against 10.3 ns (hand runs of the preamp deck on
edited extractions). The steering switches run in triode with about 65 mV
across them, so a unit node's wiring loads its output, and the trim rows now
sit next to the steering switches. On the extraction the gain over the time
constant stays near 0.95 per ns at ss_cold, so the gain has to come down to
about 4.2. The cross loads are 0.33 of the diodes and the tail has 32 copies,
which gives 3.8, 4.3 and 3.3 ns at tt, ss_cold and ff_hot on the extraction
with residues of 0.14, 0.12 and 0.05 mV (preamp bench in `signoff run
signoff/comparator.toml`, commit 7019479). Two side effects had to be mended.
With 2 um bleeders the kick on pbias after an overload held the output common
mode high after the equaliser pulse, and the schematic residue at ss_cold was
0.80 mV. With 1 um bleeders on three references it is 0.04 mV. The lower gain
also let the StrongARM's kickback turn a 0.25 LSB decision at ff_hot on the
extraction, so its input devices are 0.5 um, which slows the decision at
ss_cold there to 13 ns.

The noise pays for the bandwidth. On the extraction the noise bench reads 340
uV at tt and 444 uV at ff_hot, against 218 and 284 uV before, when the
extracted time constant was 10 ns. Over both designs the noise times the
square root of the time constant (in ns) stays near 0.7 mV at tt and ss_cold
and 0.81 to 0.86 mV at ff_hot, so with this input stage 300 uV and 5 ns can
only just meet at tt and ss_cold, and not at ff_hot. The schematic estimate
rises from 347 to 560 uV at tt and from 453 to 739 uV at ff_hot, because there
the wider bandwidth acts on the devices' own capacitance alone. The runs are
listed in doc/attempts/comparator_in_macro_1.md. With the comparator's layout
key the macro then missed transfer_typical (2 LSB) and hold_dac_gain (0.987)
at tt, because the drawn interchanges load the hold pair with about 40 fF
more than the DAC pair. The trial stays on branch wire, and the macro rows
still run on the comparator schematic.

Three effects are left open. The gain still rises with the supply at ss and
0 C (8.9 at 1.32 V, where the extracted time constant is 7.0 ns). On four
offset samples at 85 C and 1.08 V the thresholds at the large residues sit 4
to 12 mV off, both in the same direction, where those of the samples before
sat within 3.5 mV, so the search of the offset bench (+-16 mV) has less room.
And the extracted latch takes 13 ns at ss_cold against its 15 ns limit.

**Off-grid jumpers.** Halving odd jumper positions put Metal3, Via3 and
Metal4 off the 5 nm grid (120 DRC errors). Positions are snapped to 10 nm.

**Hold and DAC inputs unequal on the extraction (a trial).** With the macro
on the extracted comparator of the first trial (0c5f5c3) the hold inputs carried 72 fF of wiring
against 53 fF on the DAC inputs, gate_inp and gate_inn 124 to 128 fF against
107 fF on the DAC gates, and the sampling bench read a hold to DAC gain ratio
of 0.9872 at tt (limit 0.998). The interchanges sat in the bottom rows, far
from the quad. In each switch the input and gate risers run side by side at
minimum space up to the nearer of their two tracks, and that track was
farther for the hold switches. The interchange is now its own row pair under
the quad, with every input on the first track and the same pattern for hold
and DAC, so each input carries about 33 fF and each gate net about 69 fF
(c273cc4). The coupling of a gate to its own output counts as well, because
the preamplifier multiplies it, so the gate jumpers are placed for equal
coupling on both sides. The ratio is now 1.0005 and the attenuation 0.672
against 0.649 (doc/attempts/comparator_in_macro_2.md). The transfer bench on
the same extraction reads every flipped conversion 13 codes low, likely
because the flip drivers stayed in the bottom row and the longer crossbar
gate wiring delays the swap into the C6 step. The trial stays on branch wire2,
and the macro rows still run on the comparator schematic.

**Flipped conversions read 12 codes low: the crossbar raced the C6 step.** A
conversion of -0.1 V (code 106) was run through the whole macro at tt with
the old sequence, once on the comparator schematic and once on the extraction
of the drawing with the interchanges under the quad and the flip drivers
still in the bottom row (commit 5fa28f7 of the drawing, hand runs of a scratch
deck, waveforms of DACP - DACN, the DAC gates, flipb, flip_late, the C6 bottom
plates and the equaliser pulse). FLIP crossed mid-supply 1063.44 ns into the
run on both. On the schematic flipb and flip_late crossed 2.29 and 2.51 ns
later and the C6 bottom plates left VCM 2.9 ns later, so the swap came first,
and the top-plate difference settled at 213.9 mV and the code was 106. On the
extraction flipb and flip_late crossed 3.28 and 3.62 ns after FLIP, while the
C6 plates had already left VCM at 2.82 and 2.92 ns. Each DAC gate was still on
its old plate, or on both, while the plates moved, so its Cgs carried part of
the step across to the other plate. The top-plate difference settled at
161.8 mV, 52 mV short, and the code was 94. The equaliser pulse covered the
whole swap on both (eq_b low from 1063.5 to 1078 ns), so it was not the cause.
The waveforms show the race and no other cause. FLIP now has a
cycle of its own, raised one clock before C6 moves, with a strobe whose
decision is not used, and the crossbar switches break-before-make. The CDAC's
bit 6 delay chain and the comparator's slow flip stages guarded that race
only, and are taken out.

## Fourth cut: FLIP in its own cycle and the macro on the drawn comparator

**One flip flop too many.** Keeping d7 for a cycle before it becomes the
switch state of C6 took a 31st flip-flop. Test mode is now held in the cycle
counter (counter at zero with run low, a state the wake never reaches), and
LATCH comes from a clock gate on the inverted clock, which freed the strobe
enable's flop. Synthesis gives 30 flip-flops and 3 clock-gate cells.

**The mid-conversion trim entered TEST a cycle early.** The harness's clock
edge at 0 ns counts as the first clock in d_cosim, so "clock 19" was the start
of cycle 6, in the third cut too (TEST rose at 1125.85 ns in a d_cosim run).
The trim_macro bench now enters TEST at clock 20, the start of cycle 7.

**The held gain drifts after a large sample at ss_cold.** The hold
difference read -218.50, -218.99 and -219.47 mV 25, 40 and 125 ns after a
0.3 V sample (sampling bench, schematic). Read at 25 ns the gain ratio was
0.99721, so the sampling bench keeps its 40 ns reading. The strobe that ends
then kicks the hold difference by about 8 mV for a few nanoseconds.

**The exchange carried the output pull across.** With the crossbar switching
0.5 to 1.0 ns after FLIP, the lasting top-plate shift of a flipped sample was
-2.7 mV at tt on the extraction, and the transfer bench read most flipped
levels one code low. The saturated outputs pull the top plates by about
1.5 mV through the DAC devices' gate-drain capacitance. In a plain sample the
pull vanishes while the equaliser holds the outputs together. In the flipped
sample the swap came before the outputs had closed, and the gates took their
charge to the other plates. Two slow stages now delay the swap into the
equaliser pulse, after the outputs have closed, and the DACP jumper keeps away from the crossbar's
control jumpers (it took 1.54 fF from dac_straight against 0.16 fF on DACN).
At ss_cold the equaliser still leaves the outputs about 0.15 V apart against
the hold pair's full tail current, and the shift is 0.33 to 0.48 mV against
0.3 (0.06 mV or less at tt and ff_hot). A 4 um equaliser met the row at
ss_cold, but its drawing moved the latch's jumpers, and it was not kept
(doc/attempts/flip_shift_1.md to _3.md).

**The strobe jumper beside a supply jumper.** Adding the delay stages moved
one of LATCH's two mirrored jumpers next to the vddp jumper, which shielded
it from decl (0.68 fF against 1.30 fF on decr, and 12.6 fF from LATCH to
vddp). The latch bench at ff_hot then found no rising decision for 0.25 LSB.
Spacing the LATCH jumpers out, or giving vddp mirrored jumpers as well,
balanced LATCH but left other latch nets unequal, and the decision at tt or
ff_hot still went the wrong way. The delay stages now sit in the bottom row,
where the latch's nets keep the wiring of the drawing before them. The
latch's margin is small: with the preamplifier's gain near 3.5 at ff_hot, a
few tenths of a femtofarad between its two halves turn a 0.25 LSB decision.

**No operating point at ss_cold.** With the extracted comparator the sampling
deck's operating point failed every gmin and source step at ss_cold and
ended in NaN on every node, though the same netlist converged through
ngspice's transient operating point in an op analysis. A 1 Tohm shunt on
every node (rshunt) lets dynamic gmin stepping finish.

**DAC settling.** Without the bit 6 delay chain and with the preamplifier
sized for its wiring, the MSB-1 step settles in 3.58, 7.84 and 3.03 ns at
tt, ss_cold and ff_hot with the input common mode at VCM (sampling bench,
extracted comparator), against 9.6, 22.4 and 8.1 ns for the third cut. At
ss_cold 25 mV below VCM it still takes 8.8 ns.

## Sign-off time

**Power run split again, on the decisions themselves.** The power bench is
now a command bench (benches/power.py). The analog run co-simulates the logic
and averages one conversion. The standard-cell run then drives sar_ctrl with
the harness's own clock source and the analog run's decisions, replayed as a
clean PWL with 100 ps edges, and averages the first conversion from its
sampling edge. The bench refuses the result unless the standard-cell logic
gives the same codes (161 at tt). The first try of the standard-cell run
stopped with "timestep too small" in the clock receiver at 1.06 us (0.5 ns
step, gear); the gmin and chgtol options that the old deck carried fixed it.
The trapezoidal method ran but gave 14.3 uW for the logic against 8.9 uW with
gear over the same half conversion, so gear stays. At tt the split gives
51.8 uW (analog 38.9, front 1.2, control 10.2, references 0.25, bias 1.2)
against 52.7 uW from one run with the logic as transistors, in about 190 s
and 350 s on a loaded machine (hand runs of the bench's decks) instead of
1558 s. The standard-cell logic alone costs about three times the analog part
per microsecond, so it is still over the 360 s budget.

**Offset bench time.** The trim, untrimmed and measurement decks took 56, 27
and 51 s of one 134 s run. On the second-cut comparator the trapezoidal method
gave the same thresholds within a microvolt (sample 1, 27 C, 1.2 V) and cut
the three to 39, 23 and 45 s. On the third-cut comparator it failed in CI:
20 of 64 runs stopped, mostly at 85 C, with decisions that chattered on a ramp
(0000000001011111111) or never turned, so the decks are back on gear. The
untrimmed thresholds are taken at the trim condition, so only the run at 0 C
and 1.08 V of each sample measures them now. A looser reltol (1e-3) halved
the measurement deck but made the zero ramp's decisions chatter too, and a
2 ns output step saved nothing, so neither was kept.

**Offset bench ramps replaced by a threshold search.** The ramps read each
threshold to 0.5 mV at zero residue and 0.7 mV at the large residues, and a
ramp that moves during the preamplifier's settling reads about 0.05 mV high.
A successive-approximation search (tb/threshold_search.sv through d_cosim,
9 bits over +-16 mV) now steps the hold differential at each rising clock
edge, 31 ns before the strobe, and the bench takes the middle of the gap
between the strobes that read 0 and those that read 1, so the resolution is
62.5 uV and a large d no longer runs off a narrow ramp. Near the threshold the
latch regenerates from a small input at every strobe, which costs about
2.5 times as many timepoints per strobe as a ramp, so the measurement deck
takes as long as before for half the simulated time. Sample 1 and 2 at 0 C
and 1.08 V gave the same trim codes as the ramps and thresholds within their
resolution (d -0.07 and -0.77 mV by ramp, +0.03 and -0.91 mV by search;
schematic, hand runs). The trim deck takes three votes a bit instead of seven,
as the decks carry no noise, which cut its Newton iterations from 58870 to
32552 (sample 1, 0 C and 1.08 V, same code).

**Search decisions that disagree by microvolts.** In the first CI run with
the search, 2 of 64 offset runs stopped on the top window, where a strobe
read 0 about 19 and 16 uV above one that read 1 (sample 8 at 0 C and 1.32 V,
sample 2 at 85 C and 1.32 V). At reltol 1e-4 a node at 0.45 V carries tens of
microvolts of numerical error, so the search's 62.5 uV codes reach the
simulator's own resolution there. Decisions that disagree within one code are
now accepted and the threshold is the middle of the highest 0 and the lowest
1; a larger disagreement still stops the run. The two runs then give d of
0.19 and -0.91 mV from their records.

**Transfer time-out.** With the third-cut comparator and the wider sampler
switches the transfer run did not finish within signoff's 30 minutes in CI
(1489 s in the second cut). The bench now allows 60 minutes.

**Standard-cell logic in its own power run.** To take the power bench under
its time budget, the logic was split off: the analog part ran with the logic
co-simulated, and the standard-cell netlist ran alone on the clock and
decision waveforms that the analog run received, replayed as PWL sources. The
logic alone still took 352 s for 3.75 us at tt (reltol 1e-3) and 253 s at
reltol 1e-2, against 150 s for the whole analog part, and it stopped twice
with "timestep too small" at the replayed clock node. Its codes also differed
from the co-simulated run (161, 167, 135 against 161 three times). The split
was dropped, and the power bench stays one run of the macro with the logic as
standard-cell transistors.

**Where a macro run spends its time.** In a wake run at tt, 132 s of 145 s go
to loading the device models (67,600 Newton iterations over 12,600 accepted
and 4,400 rejected time points). A larger maximum step changed nothing, the
trapezoidal method saved 5%, and a looser trtol made it slower, so the decks
keep their options.

**Shorter production trim on the macro.** The trim_macro bench now enters
TEST in cycle 7 of the first conversion (clock 19) instead of the second, and
the tester waits 8 clocks after TEST and 2 after each trial code, because the
bias is already up. The run is 4.8 us instead of 8.5 us.

**Sampling bench step.** The sampling deck ran with a 100 ps maximum step so
that the settling times, read as the last time point outside the band, were
fine enough. That forced about 17,000 time points on the whole analog core.
The settling times are now the last crossing into the band, interpolated
between the points on either side (benches/measure.py settling, on the
deck's plate and DAC waveforms). Against a 50 ps run at tt (2.523 ns
tracking), 100 ps gives 2.522 ns, 200 ps 2.518 ns, 500 ps 2.491 ns and 1 ns
2.390 ns, so the deck runs at 200 ps in about a third less time (hand runs of
the tt deck of CI run 84db1fc, schematic). The old reading was up to one step
early: it gave 2.499 ns at tt and 2.979 ns at ss_cold in CI run 84db1fc,
where the interpolated one gives 2.518 and 2.983 ns (a scratch signoff run
of the sampling rows).

**Sampling rows over the input common mode.** Only hold_dac_common_mode ran
at VCM +- 25 mV, so signoff ran the sampling deck four times a corner, twice
at VCM. Every sampling row now runs at VCM and VCM +- 25 mV, which makes
three runs a corner and holds the tracking, gains and settling over the
input common-mode range that the datasheet gives. The tracking row at
ss_cold 25 mV below VCM read 3.11 ns with the CDAC input wells on VDDA and
2.96 ns with them on VCM (see the third cut of the sampler, and the scratch
signoff runs of the sampling rows).

**One vote a bit in the offset bench's trim.** The offset decks carry no
noise, so the trim tester's three votes a bit read the same decision three
times. With one vote the trim deck is 14 clocks instead of 24. Hand runs of
the trim decks of CI run 84db1fc (schematic) took about 25 s each, against
about 50 s in CI, and gave the same codes for samples 1 to 8.

**XSPICE's trtol on the whole macro.** The converter, wake, power-down,
trim_macro, transfer and power decks co-simulate the logic through d_cosim.
An XSPICE code model in the circuit makes ngspice set trtol to 1 for the whole
analog part, unless xtrtol is set, so the earlier note that a looser trtol
made the macro slower measured an option that XSPICE overrides. With
`set xtrtol=7` (ngspice's analog default) the converter run at tt on Magic's
extraction took 429 s against 821 s, and xtrtol=3 582 s (hand runs,
`signoff sim ... converter --corner tt -j 1` on 78b3152 with the change). The
twelve codes at tt were 158, 159, 41, 244, 10, 212, 96, 95, 213, 10, 243, 42
with trtol 1; xtrtol 7 and 3 each moved two of them by one code, and the row
read 2 LSB every time. benches/macro.inc, which brings the logic into every
macro run, sets `.options xtrtol=7` (CI run 21d0473 had the same setting as
`set xtrtol=7` in each of the six decks; a pd run at ff_hot gives the same
0.399057 uA either way, and its log reads "Override trtol to 7 for xspice 'A'
devices"). The offset decks keep their
own trtol=3, as their threshold search resolves 62.5 uV.

**Fingers gathered into the schematic's transistors.** Magic writes each of
the drawing's 373 fingers as a transistor of its own, where the schematic
holds 201 transistors (a 24 um switch is one transistor of twelve fingers).
Each finger then drew its own mismatch. The kit's mismatch library draws
delvto and factuo with a spread over the square root of m x w x l, which
averages out the same over twelve fingers as over one transistor of twelve,
but dl and dw once an instance at a fixed spread, so twelve one-finger
instances averaged their dl and dw where the schematic's transistor draws
them once. ngspice also evaluated PSP103 373 times a step. scripts/merge_fingers.py gathers
the fingers of each schematic transistor into one extracted transistor
(w = fingers x finger width, ng = fingers, diffusion areas and perimeters
summed, the extracted capacitors unchanged) and stops when the two netlists
do not hold the same fingers; make extract builds it after signoff's own
extraction, and every macro row runs it. The offset measurement deck of
sample 1 at 0 C and 1.08 V took 43.7 s against 83.6 s, and without mismatch
its thresholds agree with the ungathered netlist within 2 uV at zero residue
and 22 uV in d (-2.5945 against -2.5947 mV, d 0.0257 against 0.0235 mV;
hand runs on mos_tt). Merging parallel transistors further into m= instances
(33.6 s) was not kept, because one instance with m draws one dl and dw for
all of its copies, where the schematic's separate transistors draw one each.
The mismatch draws follow the order of the gathered netlist, which keeps the
extraction's device order, so the offset samples are other draws than those
of the ungathered netlist: with both changes the 64 offset runs took 61.7 CPU
minutes (12 min 41 s with five at once; hand run of the offset bench), against
about 142 in CI run 0b88c97, and the converter at tt 318 s.

**Figures that moved with the gathered fingers.** Between CI run 0b88c97
(every finger its own transistor, trtol 1) and CI run 21d0473 (fingers
gathered, xtrtol 7) the attenuation a rose from 0.672 to 0.678 at tt and from
0.641 to 0.647 at ff_hot, the preamplifier time constant fell from 4.50 to
4.29 ns at ss_cold, its noise at the +-0.45 V levels rose from 556 to 571 uV
at ff_hot, the top-plate shift at ss_cold fell from 0.476 to 0.370 mV, and
the DAC settling there from 8.80 to 8.50 ns. A gathered transistor of twelve
fingers is one kit instance with ng = 12 and the summed diffusion, where
Magic's netlist held twelve instances of one finger each; which of the
model's terms moved each figure was not looked into. twelve_codes read 2 LSB at all
three corners (1 at ff_hot before). The offset samples are other draws (see
above): offset_trimmed 4.04 mV, offset_d 1.93 mV.

## Trim DAC over process

**Trim range and step held at tt only.** Each trim unit was a 0.15u/2.62u
NMOS on NBIAS beside the 2u/2u tail copies, all in weak inversion, and the
trim bench ran at tt alone with sweep windows that followed 2 mV a code. With
windows that find any step and each corner's process at 27 C and 1.2 V,
the extracted comparator gave a range of 30.44, 16.9 and 50.4 mV and a
largest step of 1.979, 1.106 and 3.316 mV on tt, ss and ff (signoff sim of
the trim bench, before the change). A unit carried 0.101 of a tail copy on
tt, 0.056 on ss and 0.166 on ff (hand runs, schematic), while the input
pair's current over its transconductance moved by under 0.5%. The narrow,
long unit's threshold follows process differently from the wide tail's, and
the step follows the ratio.

The units now mirror a bank of five like them, fed from one tail copy
through a 5:2 PMOS mirror. The middle step against tt, hand runs on the
schematic at 27 C and 1.2 V, on the way there:

| bank and units | ss | ff |
|---|---|---|
| plain bank, 0.15u/2.62u units | -2.0% | +2.3% |
| plain bank, 0.15u/20u units | -0.7% | +0.7% |
| cascoded bank and units, 0.15u/0.13u a unit, 3u/6u PMOS | -0.6% | +0.1% |
| cascodes 0.5u/0.5u a unit, 1.4u/4u PMOS (kept) | -0.5% | +0.4% |

Without cascodes the units' drains sit at 0.63 to 0.74 V under the steering
switches and the bank's at 0.22 to 0.37 V, moving against each other over
process, and a narrow unit gains about 20% of its current a volt. Long
units cure that, but a 20 um unit would have added about ten rows to the
drawing. The cascodes put every unit's drain at the bank's within 10 mV.
What remains is the PMOS mirror, whose output follows the cascode voltage,
and the reference copy, whose drain sits near 0.7 V where the tail's sits
near 0.27 V, so it carries 25% more than a tail copy; the two move
against each other over process. On the extracted comparator (signoff sim
of the trim bench at each corner) the range is 30.48, 30.31 and 30.61 mV
and the largest step 1.977, 1.967 and 1.986 mV on tt, ss and ff.

**Power-down current still settling.** With 3u/8u PMOS in the mirror,
powerdown_current read 0.493 uA at ff_hot (pd bench, extracted) against
0.399 before, although after 20 us the comparator and bias drew no more than
before (hand run of the two blocks alone). The bench averages from 2 to 3 us
after the start, and vddp and ptrim were still falling against the n-well
through the wide PMOS. 1.4u/4u PMOS read 0.425 uA. A PMOS switch could not
hold ptrim at vddp once vddp sank to 0.25 V in power-down, so an NMOS does.

**Latch slower at ss_cold.** The old units carried about half their tt
share of current at ss_cold, so the loads ran lighter there. With the units
tracking the tail, the gain at ss_cold fell from 4.14 to 3.59 and the latch
took 16.35 ns for 0.25 LSB against 15 (latch and noise benches, extracted).
Bleeders of 3.99u instead of 3.78u give 12.40 ns, with a gain of 5.41 at
tt, 4.22 at ss_cold and 4.23 at ff_hot, and a time constant of 4.45, 3.99
and 3.86 ns (preamp bench). 3.92u gave 13.61 ns. A trial that returned
0.75 uA of the trim's common-mode current to each output from a PMOS on
ptrim, with the old bleeders, gave 21.68 ns and was not kept.

**DAC settling over its band edge.** After the MSB-1 step the top-plate
difference at ss_cold, 25 mV above VCM, undershoots its final value by
0.43 mV on the old comparator, 0.46 mV with the tracking trim and 3.78u
bleeders, and 0.48 mV with 3.99u bleeders, against the 0.47 mV band. The
last undershoot leaves the band, so dac_settling there reads 11.67 ns where
it read 5.91 ns (sampling bench, extracted). It was already missed at 25 mV
below VCM.

**Other draws of the mismatch samples.** The gathered netlist follows the
extraction's device order, which the new devices change, so the 16 offset
samples are other draws again. On a trial drawing with 3u/8u PMOS
offset_d read 1.37 mV, and on the kept one 2.31 mV (sigma 0.8 mV over the
samples), with offset_trimmed at 3.79 and 2.83 mV (offset bench, 16
samples, hand runs).

**Trim bench time.** The first bench that found any step swept +-100 mV at
1 mV and then +-1.5 mV at 20 uV for each of its 34 codes, with a reset
between codes, and took about 95 s of CPU a run against 60 s before; the
rows now run it at four conditions. The wide sweep now runs for codes 0 and
1 only, each later window is centred on the line through the two codes below,
and alter sets the trim inputs without a reset: about 32 s a run, with the
figures within 0.002 mV of the slower bench's (signoff sim at ss_cold, hand
runs).

**CI time over its limits.** With the tracking trim the whole CI took 2021 s
and 204.1 CPU minutes (CI run ccbaa23), and half an hour later, with the
faster trim bench, 2355 s and 239.5 CPU minutes (CI run 54b92b3), against
the 30-minute aim and the 200 CPU minutes it must stay under. Every bench
but trim ran 8 to 30% slower in the second run on the same design, and the
preamp bench of the drawing before this change took 75 s at tt beside this
one's 81 s, and 91 s beside 90 s an hour later (hand runs), so this
machine's speed moves by about a fifth between runs, and the design itself
adds up to about 7% a comparator run (converter at tt 419 against 449 s).
Listed in signoff/pending (ci_time).

## Preamplifier loads at W2 = 0.8 W1

**The loads had drifted to a third.** When the preamplifier was resized for
its drawn wiring, the cross-coupled loads came down to 0.5u against a 1.5u
diode (both 0.3 um long), so that 3.99u bleeders could carry about 93% of
each side's current and the loads about 1.3 uA. The specification asks for
W2 = 0.8 W1, and no document said that the loads departed from it.
`make test-loads` (scripts/load_ratio.py) was added to read the comparator
netlist, find the loads by their wiring and fail unless each side's
cross-coupled width is 0.8 of its diode width.

**Moving current from the bleeders into the loads.** With W2 = 0.8 W1 the
differential load conductance is the diode's gm less the cross-coupled gm,
about 0.2 of the diode's, so the loads need about four times the diode gm
of before to keep the gain, and both devices then carry several microamps.
The output common mode, which the latch's input pair needs at ss_cold, pins
the loads' gate voltage and so their current density, and the width then
follows the current. At 0.3 um long the added gate area slowed the drawn
time constant towards 5 ns at tt. The loads drawn were 4u and 3.2u at
0.2 um (four fingers each) with 2.45u bleeders: the loads carried about 7 uA
a side at tt, the bleeders about 10.6 uA (operating point, schematic). Trials on
the gathered extraction, each from commit 3dbebcf with only the loads and
bleeders changed (preamp bench at each corner, and the 16 mismatch samples
at ss_cold at their own trimmed codes as make preamp-mismatch runs them;
hand runs; the first row's samples are other draws, see below):

| loads, diode / cross-coupled | bleeders | time constant tt / ss_cold / ff_hot | gain tt / ss_cold / ff_hot | residue ss_cold | 16 samples: largest time constant, largest residue |
|---|---|---|---|---|---|
| 1.5u / 0.5u, l = 0.3u (before) | 3.99u | 4.45 / 3.99 / 3.86 ns | 5.41 / 4.22 / 4.23 | 0.127 mV | 4.77 ns, 1.20 mV |
| 4u / 3.2u, l = 0.2u (drawn, commit 9ba32da) | 2.45u | 4.08 / 4.13 / 4.18 ns | 4.44 / 4.06 / 4.15 | 0.220 mV | 5.44 ns, 1.99 mV |
| 4u / 3.2u, l = 0.2u | 2.17u | 3.81 / 3.92 / 3.99 ns | 4.10 / 3.78 / 3.93 | 0.220 mV | 5.10 ns, 1.89 mV |
| 5u / 4u, l = 0.25u | 2.45u | 4.53 / 4.52 / 4.58 ns | 4.62 / 4.24 / 4.23 | 0.265 mV | 6.57 ns, 1.31 mV |
| 6u / 4.8u, l = 0.3u | 2.45u | 4.93 / 4.87 / 4.92 ns | 4.71 / 4.34 / 4.25 | 0.300 mV | 5.62 ns, 2.75 mV |
| 6u / 4.8u, l = 0.3u | 2.24u | 4.68 / 4.67 / 4.80 ns | 4.45 / 4.12 / 4.12 | 0.298 mV | 5.34 ns, 2.53 mV |
| 6u / 4.8u, l = 0.3u | 2.1u | 4.54 / 4.55 / 4.71 ns | 4.29 / 3.99 / 4.03 | 0.297 mV | 5.31 ns, 2.39 mV |

The drawn loads also decided 0.25 LSB at ss_cold in 11.55 ns (12.40 before)
and gave 518 uV of noise at ff_hot (497 before), where the 2.17u bleeders
gave 12.75 ns and 540 uV (latch and noise benches, extracted, hand runs).
On the schematic, loads at a higher current density (3u and 2.4u at 0.3 um
with 1.6u bleeders) lowered the output common mode at ss_cold from 0.565 to
0.531 V and slowed the latch there from 4.9 to 8.2 ns, so they were not
drawn.

**The mismatch price of 0.8.** The differential conductance is a small
difference of two large transconductances, so a threshold mismatch between
a side's diode and its cross-coupled load moves it several times more than
before (about 4.4 times the relative current error against 0.75 times at a
third). Over the 16 samples at ss_cold the gain spanned 3.09 to 5.40
(3.50 to 5.07 before), and the sample with the highest gain, sample 6,
reaches 5.44 ns. The 6u and 4.8u loads at 0.3 um, with about twice the gate
area, kept the gain within 3.4 to 4.8 but added their capacitance to the
nominal time constant, and no trial kept every sample within 5 ns. The
residue over the samples grew as well. The DAC settling at ss_cold read
6.11 ns at 25 mV
below VCM and 2.39 ns at 25 mV above, where an undershoot just outside the
band had given 11.67 ns (sampling bench, extracted, hand run). In the
top-plate difference after the MSB-1 step, 25 mV below VCM, an overshoot of
1.31 mV at 4 ns returns inside the 0.47 mV band at 6.1 ns and stays there;
25 mV above VCM the trace enters the band at 2.4 ns and its slow tail peaks
at 0.36 mV (waveform of the same run).

**Offset on other draws.** The redrawn loads change the extraction's device
order (104 of the 220 gathered transistors keep their place), so the 16
mismatch samples are other draws again, and the figures over the samples
compare two designs on different draws. On the drawn loads offset_d read
1.21 mV (sample 1, 85 C, 1.32 V; none of the 64 runs over 1.6 mV), where it
read 2.31 mV before, and offset_trimmed 2.78 mV (sample 16, 85 C, 1.32 V),
where it read 2.83 mV (offset bench, 16 samples, signoff sim on the netlist
of commit 9ba32da). We did not separate how much of the change in offset_d
comes from the loads and how much from the draws.

## Preamplifier loads back at a third

**Why the loads at 0.8 were not kept.** Over the 16 mismatch samples at
ss_cold, each at its own trimmed code, the loads at W2 = 0.8 W1 took the
largest time constant from 4.77 to 5.44 ns, past the 5 ns that every sample
had met, and the largest residue from 1.20 to 1.99 mV (13 of 16 samples over
0.34 mV, against 9). Both are figures of a listed miss (preamp_mismatch), and
a change that worsens such a figure by more than a tenth is not kept. Each
of the other five sizes at 0.8 in the table above also took one of the two
more than a tenth past 4.77 ns or 1.20 mV. The nearest were the 2.17u
bleeders (5.10 ns, but 1.89 mV) and the 5u and 4u loads at 0.25 um (1.31 mV,
but 6.57 ns).

**Loads, not draws.** Redrawing the loads changed the extraction's device
order, so those two records were made on different draws. A second set of
16 draws on each extraction (`signoff sim benches/preamp_mismatch.toml
preamp_mismatch --samples 16 --seed 7 -j 8`, hand runs) separates the two:

| 16 samples, seed 7, ss_cold | loads at a third (commit 13c5b6c) | loads at 0.8 (commit 10eb5b5) |
|---|---|---|
| time constant | 3.53 to 4.60 ns, none over 5 ns | 3.89 to 5.36 ns, 2 over 5 ns |
| residue | 0.059 to 0.931 mV, 9 over 0.34 mV | 0.107 to 1.942 mV, 11 over 0.34 mV |

On both sets of draws the loads at 0.8 spread the time constant and the
residue further, as the analysis above predicts. `benches/preamp_mismatch.py
table` expects the samples numbered 1 to 16 and refuses these (70001 to
70016), so the ranges are the ones that signoff sim prints.

**What was put back.** Commit 13c5b6c returns the loads and bleeders of
commit 559ab70 (1.5u diode and 0.5u cross-coupled PMOS at 0.3 um, 3.99u
bleeders) and leaves the trim DAC as it was. The GDS, the extraction and the
gathered netlist that `make all` builds are byte for byte those of commit
559ab70 (cmp on both builds), so the offset and mismatch samples are the
draws of CI run 54b92b3 and of the record of commit ccbaa23 again, and `make
preamp-mismatch` on 13c5b6c gave that record's table sample for sample
(3.56 to 4.77 ns, 0.059 to 1.20 mV).

**The ratio as a listed miss.** The check stays, and the specification's
W2 = 0.8 W1 stands in signoff/pending as load_ratio, unmet and out of reach
after the attempts above. `make test-loads` hands that file to
scripts/load_ratio.py with --pending. A missed ratio that is listed there
prints LOADS MISS and passes. An unlisted miss, a met ratio that is still
listed and loads that can't be read fail.

**Rows on the drawing again.** CI run 13c5b6c gave every figure that the
README and the datasheet state from CI run 54b92b3 again, 20 of the 29 macro
rows met. dac_settling (11.67 ns at ss_cold, 25 mV above VCM) and offset_d
(2.31 mV, sample 16) are missed again. On nominal devices the preamplifier's
time constant is 4.45, 3.99 and 3.86 ns and its residue 0.148, 0.127 and
0.052 mV at tt, ss_cold and ff_hot, and the noise 435, 435 and 497 uV. The
run took 2792 s and 291.3 CPU minutes, against 2355 s and 239.5 in CI run
54b92b3, and every bench ran slower on the same netlists (the converter 856
to 918 s against 679 to 717 s), so the difference is this machine's speed.
