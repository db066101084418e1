Design review
=============

The plan was reviewed before design work by reading and recomputing it, with
no simulation. A second reading of the plan and the specification added the
cases C1 to C3. Each case below was worked through the plan step by step, and
each has the test or run that covers it. Cases that the first cut does not
cover yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - At large residues only one held-input device and one DAC device
       conduct, so their threshold errors count twice. The trim, found at
       zero residue, leaves d = x(INP) + x(INN) - x(DACP) - x(DACN), with
       sigma(d) = 2 sigma(Vt). With 8 um^2 devices the worst of 16 draws is
       5.5 mV and SNDR falls to 43 to 44 dB.
     - serious
     - Input devices of at least 24 um^2 (sigma Vt 0.8 mV), 46.4 dB on the
       worst draw. The model carries d as d tanh(V/2nUT).
     - The offset bench prints d from the trimmed transitions near +0.5 V and
       -0.5 V over the 16 samples.
   * - R2
     - A 25 ns DAC window and an 8 ns preamplifier leave the previous clipped
       residue in the output at the strobe. 63.2 LSB above mid-scale reads
       192, and codes 64 and 191 nearly vanish.
     - serious
     - The DAC settles within 8 ns and the preamplifier's output time
       constant is at most 5 ns. The outputs are also equalised for about
       10 ns after each strobe, while the DAC steps. The DAC settling on the
       top plates is still missed (11.67 ns at ss_cold 25 mV above VCM in CI
       run 13c5b6c, 22.4 ns on the third cut): they follow the
       preamplifier's recovery from saturation (signoff/pending).
     - transfer_typical has levels 0.3 LSB either side of the 63/64 and
       191/192 transitions (1 LSB, met). The preamp bench prints the residue
       left at the strobe after a full-scale step (0.148 mV at tt in CI run
       13c5b6c, met).
   * - R3
     - The trim follows 4nUT atanh(dI/I0), so its steps grow toward the end
       codes, and no code gives zero correction. A 1.96 mV centre step gives
       2.06 mV at the top, and code 16 as "untrimmed" leaves only 29.4 mV.
     - serious
     - Every step between 1.94 and 2.00 mV at tt, the trim path linearised to
       1% over +-30 mV, and "untrimmed" taken as the mean of codes 15 and 16
       everywhere.
     - The trim bench measures all 32 codes and prints every step.
   * - R4
     - A sampler budget of 0.1 LSB in 200 ns allows a 25 ns tracking time
       constant. The twelve-code sine slews 1.48 mV/ns, so the sample nearest
       a zero crossing would be 7.7 LSB off.
     - serious
     - Tracking delay at most 3 ns at ss_cold over 0.3 to 0.9 V. The ideal
       quantiser samples the source at the falling edge of SAMPLE.
     - twelve_codes (a 5/12 fs sine puts a sample within 15 degrees of a zero
       crossing). The sampling bench prints the aperture delay at each
       corner.
   * - R5
     - The DAC top-plate parasitic is larger than one unit, so the
       terminating capacitor cannot absorb it and the gain is 0.9 to 1.9% off.
       Any common-mode difference between hold nodes and top plates, and
       kickback, enters d doubled.
     - serious
     - Bottom-plate sampling flipped around, Cs equal to the CDAC total, a
       hold-node switch identical to the top-plate reset, and identical
       preamplifier pairs, so attenuation, reset charge and kickback match.
     - transfer_typical includes codes 0 to 2 and 253 to 255. The sampling
       bench prints the hold-to-DAC common-mode difference and the gain
       ratio at each corner.
   * - R6
     - 64 runs of the whole converter for the offset row would take about
       three quarters of all transistor time.
     - moderate
     - The offset bench simulates the comparator and bias alone, driven by
       the same trim tester.
     - CI prints its wall time, and the README states it.
   * - R7
     - At 31 fJ a flop a clock, 24 to 38 flops cost 14 to 25 uW at 16 MHz,
       so the 40 uW stretch is lost.
     - moderate
     - 20 uW for the logic, at most 30 flops, SAR and DOUT registers
       clock-gated.
     - The netlist build fails above 30 flops. The power bench runs the logic
       as standard-cell transistors.
   * - C1
     - Both inputs e above VCM shift the hold nodes by -a e while the DAC top
       plates stay, so the transitions move by +-2e. With e = 5 mV SNDR is
       40.4 dB with no mismatch. A reference midpoint off VCM shifts the DAC
       side the same way.
     - serious
     - Fixed as Q3: the CDAC bottom plates sample the input common mode, so
       the top plates move with the hold nodes. A first try that shorted the
       two input plates to each other after sampling left the input
       switches' charge on the floating plates (23 mV of common mode and a
       0.995 gain ratio) and was not kept. The datasheet states the input
       common-mode range and the VCM tolerance.
     - hold_dac_common_mode at VCM and VCM +- 25 mV at every corner, and the
       twelve-code run at +25 mV input common mode (2 LSB, doc/crossings.md).
   * - C2
     - The offset bench trims and measures at zero residue, where d has no
       effect, and the transistor runs have no mismatch, so the SNDR row could
       pass without d. A 6 mV d gives 43.7 dB while the model reports 48.3 dB.
     - serious
     - The offset bench measures the trimmed transition shift near +0.5 V
       (FLIP low) and -0.5 V (FLIP high), as in a conversion, and prints d.
       The model takes these measured shifts as its mismatch draws.
     - The offset bench prints the trimmed shifts near +0.5 V and -0.5 V
       and d for each of its 16 samples and 4 conditions. The model's use of
       d comes with the model and is listed in signoff/pending.
   * - C3
     - TEST did not define SAMPLE. Entered mid-conversion after sampling
       0.4 V, the hold nodes keep 0.4 V and the trim search ends at an end
       code, about 30 mV off.
     - serious
     - In TEST, SAMPLE and DACRST are high, FLIP is low and LATCH fires every
       cycle, so the hold nodes and the top plates sit at VCM whatever the
       conversion was doing.
     - The trim_macro bench runs the production trim on the whole transistor
       macro at tt, with TEST entered in cycle 7 of a conversion that sampled
       0.4 V (row trim_on_macro). The controller's testbench also enters TEST
       mid-conversion.

A third reading, after the first cut's measurements, added Q1 to Q7. It was
done the same way, by reading and calculating against the measured figures.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - Q1
     - With 24 um^2 input devices the 16 fixed seeds give sigma(d) = 1.85 mV
       and a worst d of 4.15 mV (sample 7, all four conditions). At a = 0.84
       that is 1.05 LSB, and a sine over those thresholds gives 44.7 to
       45.9 dB at that draw. R1 took the worst of 16 as 2 sigma and left out
       the attenuation.
     - serious
     - Input devices of 96 um^2 (16u/6u, same W/L), Cs and the CDAC unit
       raised so that a stays at least 0.74.
     - The offset bench prints |d| for every sample and condition, held to
       1.6 mV (S6) by the project's row offset_d (2.31 mV worst in CI run
       13c5b6c, missed; 1.40 mV against the earlier 2.1 mV in CI run 278233f
       on the third cut's schematic). The model's sndr row follows with the
       model.
   * - Q2
     - A common-mode difference c between the hold and DAC pairs adds 2c to
       d, not c, and a reference midpoint m off VCM adds 2 a m f_j.
     - serious
     - c at most 0.2 mV at every corner and input common mode. VCM within
       about 0.2 mV of (REFP + REFM)/2, stated in the datasheet.
     - The sampling bench prints c at every corner and at VCM +- 25 mV of
       input common mode (row hold_dac_common_mode).
   * - Q3
     - Both inputs e above VCM move the hold nodes by -a e and not the DAC
       top plates, so 5 mV of e adds 6 mV to d. This is C1 worked out.
     - serious
     - The CDAC bottom plates sample the input common mode while DACRST is
       high (C6 against the rest, P and M halves crossed) and go to VCM with
       the hold nodes' timing.
     - Sampling bench rows at VCM +- 25 mV, and the twelve-code run at
       +25 mV input common mode (make converter-cm, outside CI, 2 LSB
       against 2 at tt).
   * - Q4
     - A permanent half unit in the trim DAC still ends the search up to one
       step below zero and moves the end codes to -15 and +16 steps
       (trim_range 29.1 mV at a 1.94 mV step).
     - serious
     - A half step of the opposite sense switched in only while TEST is
       high, so the end codes stay at +-15.5 steps.
     - The offset bench prints the signed trimmed offset of every sample;
       trim_range and trim_step.
   * - Q5
     - 96 um^2 gates of about 0.5 pF with Cs near 1.6 pF give a = 0.74, not
       0.78.
     - moderate
     - The budget is written at a = 0.74. With the comparator itself as the
       sampling load, a is 0.711 at tt, 0.730 at ss_cold and 0.677 at ff_hot
       (CI run 278233f). Three recorded attempts showed that a larger Cs or
       wider switches break the tracking budget at ss_cold before a reaches
       0.74, so the budget or the input stage must change.
     - The sampling bench prints the attenuation (hold_gain). The shortfall
       is listed in signoff/pending (attenuation).
   * - Q6
     - Interchange switches on the DAC side only would add about 40 fF to
       the DAC nodes, 2.2 LSB at the sine peak.
     - serious if unmatched
     - The hold path passes through an identical interchange set straight,
       and the hold switch stays identical to the DAC reset.
     - hold_dac_gain at every corner and input common mode, on the
       schematic. The drawn comparator puts about 40 fF more wiring on the
       hold pair than on the DAC pair, and with it in the macro the gain
       ratio is 0.987 at tt (doc/attempts/comparator_in_macro_1.md). Drawn
       under the input quad the interchanges balance to 1.0005, but the
       flipped conversions then read 13 codes low (_2.md), so the macro
       rows stayed on the schematic until the fourth cut (S1, S2).
   * - Q7
     - The first cut's sign-off took 46 minutes, and the layout checks come
       on top.
     - moderate
     - A time budget for every bench (offset 60 s a run, power 360 s,
       transfer 720 s, converter 480 s, wake 180 s, others 120 s).
     - .ci/run prints its wall time. The README lists each bench's time.
       Met in CI run 21d0473 (1504 s) at the fourth recorded attempt
       (doc/attempts/ci_time_1.md to _4.md), missed in CI run 13c5b6c
       (2792 s, signoff/pending, ci_time).

The FlipDAC table itself was worked through and holds: -0.1 V gives 106,
+-0.5 LSB gives 127 and 128, and both ends give 0 and 255. So do the
reference charge (about 0.4 uW), the capacitor area, CDAC mismatch and kT/C.

A fourth reading, after the third cut's measurements and its two attempts at
the macro on the drawn comparator, added S1 to S10. S1 to S5 came from reading
the netlists, benches, attempt records and CI run of the third cut, and S6 to
S10 from a fresh reading of the revised plan. Each was checked by
recomputing it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - S1
     - FLIP rose on the same clock edge as the C6 step, so the crossbar had
       to swap within the CDAC's bit 6 delay (2.6 against 3.9 ns at tt). On
       the drawn comparator the crossbar's control wiring doubled and every
       flipped conversion read 12 to 13 codes low, while the sampling bench,
       which toggled FLIP on its own, saw nothing.
     - serious
     - FLIP has cycle 5 to itself, with a strobe whose decision is not used,
       and the result moves to cycle 13. The crossbar swaps break-before-make
       with its drivers beside its switches. Two slow stages hold the swap
       back until the equaliser has pulled the saturated outputs together,
       because a gate that changes plates with its output still low carries
       its gate-drain charge across (2.7 mV at tt without them). The bit 6
       delay chain of the CDAC is gone.
     - A waveform of a -0.1 V conversion on the extraction (doc/design-notes.md).
       transfer_typical and twelve_codes on the extracted comparator. The
       sampling bench runs the controller's cycles, and the project's row
       flip_shift holds the top-plate difference left by the exchange
       (doc/attempts/flip_shift_1.md to _3.md). tb_sar_ctrl checks the
       sequence.
   * - S2
     - The drawn interchanges put about 40 fF more wiring on the hold pair than
       on the DAC pair (gain ratio 0.987), and the balanced redrawing stayed
       on a branch that a stop does not keep.
     - serious
     - The interchanges are their own row pair under the quad, with the hold
       and DAC nets in matched tracks. Every hold net now carries the same
       wiring as its DAC counterpart within about 1 fF on the extraction
       (doc/attempts/comparator_in_macro_3.md). The drawing is on the main
       line.
     - hold_dac_gain and rail_exchange on the extracted comparator at every
       corner and input common mode.
   * - S3
     - The SNDR budget asked for a of at least 0.74, which three attempts
       could not reach within the tracking budget. It bound a quantity that
       matters only through d/a and noise/a.
     - moderate
     - The budget is set on d/a and noise/a. On the extraction a is 0.672,
       0.692 and 0.641 at tt, ss_cold and ff_hot (sampling bench), below the
       schematic's 0.711, 0.730 and 0.677, because the drawn input nets add
       capacitance.
     - The model's sndr row, which comes with the model (signoff/pending).
   * - S4
     - The bleeders carry about 90% of each side's current, so the
       preamplifier's gain, time constant and residue follow bleeder
       mismatch, and no row saw it.
     - serious
     - ``make preamp-mismatch`` measures the time constant and residue over
       the offset row's 16 samples at ss_cold, each at its own trimmed code.
       Its result is recorded in doc/preamp_mismatch.md: on commit 9b9e347
       the time constant misses on 1 of 16 samples and the residue on 12.
       Attempt 1 (doc/attempts/preamp_mismatch_1.md) finds that residue to
       be mostly the equaliser's rebuild of the trimmed output, which every
       decision shares. Attempt 2 (_2.md) tried larger bleeders and a
       smaller bleed share on the samples; neither is kept.
     - ``make preamp-mismatch`` (outside CI); signoff/pending
       (preamp_mismatch) while samples miss.
   * - S5
     - CI took up to 2127 s and 184 CPU minutes, 101 of them in the offset
       row, against a two-hour landing limit on a machine that may have only
       two cores.
     - serious
     - The offset bench trims and searches with fewer simulated clocks (about
       57 s a run against 95 s on the schematic), and .ci/run prints its user
       time. On Magic's extraction the offset runs took 133 s on average and
       the whole run 330.8 CPU minutes (CI run 0b88c97). The extraction's
       fingers are now gathered into the schematic's transistors, and the
       runs that co-simulate the logic set xtrtol, which XSPICE had held at
       1 (doc/attempts/ci_time_4.md).
     - .ci/run's wall and user time, stated in the README: 2792 s and 291.3
       CPU minutes in CI run 13c5b6c, missed (signoff/pending, ci_time),
       against 1504 s and 154.3 in CI run 21d0473.
   * - S6
     - With every term of d at its limit at ff_hot, d/a comes to 0.86 LSB
       against the 0.77 LSB of the 45 dB line, and the exchange shift was in
       no term.
     - serious
     - offset_d tightens to 1.6 mV. The exchange shift s enters d as s/2 and
       has its own row (flip_shift, 0.3 mV).
     - offset_d at 1.6 mV; flip_shift; the model's sndr row.
   * - S7
     - The noise bench held all four inputs at mid-scale, but most decisions
       of a near-full-scale sine are made where two devices conduct, and the
       noise there is 1.25 to 1.6 times larger.
     - moderate
     - The noise bench also runs .noise at +0.45 V (FLIP low) and -0.45 V
       (FLIP high), prints each level, and holds the largest.
     - comparator_noise (out of reach, signoff/pending).
   * - S8
     - offset_d and the preamplifier residue were set at a = 0.74, but a is
       0.73 at ss_cold, so 0.47 mV is 0.137 LSB at the input.
     - moderate
     - Residue at most 0.34 mV, |d| at most 1.6 mV.
     - preamp_residue and offset_d at those limits.
   * - S9
     - Break-before-make needs more crossbar drivers, and the power-down
       current had 30 nA of room, with longer channels leaking more at
       ff_hot.
     - moderate
     - The crossbar drivers are minimum length. The two delay stages are
       0.3 um wide.
     - powerdown_current at ff_hot on the extracted comparator.
   * - S10
     - Trimmed transient runs for the model's d draws would add 76 CPU
       minutes.
     - moderate
     - The draws are to be short DC runs of the four input devices, and the
       model trims each draw itself.
     - Comes with the model (signoff/pending).
   * - S11
     - Trim units unlike tail copies: 16.9 mV range on slow, 3.3 mV
       steps on fast transistors at 27 C, 1.2 V.
     - serious
     - Units mirrored from a cascoded unit bank fed by a tail copy.
     - trim_range, trim_step on each process.
   * - S12
     - Cross-coupled loads at a third of the diode width, not W2 = 0.8 W1,
       undocumented.
     - moderate
     - Kept at a third, listed unmet: at 0.8 the time constant and
       residue spread further over mismatch.
     - make test-loads against signoff/pending (load_ratio); make
       preamp-mismatch.
