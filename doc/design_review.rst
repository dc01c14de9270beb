Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below has its
failing case, the fix taken into the plan, and the test or run that covers it, with the result of that
run where the typical corner can show it. R1 to R11 were first run on the schematic; R12 and R13 come
from a second review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - One rising edge strobed the comparator, registered its output and set the next trial, so each
       bit took the previous bit's decision.
     - high
     - Two clock cycles a bit. The trial is set at a rising edge, the comparator strobes at the
       falling edge of the second cycle, and the decision is registered 50 ns later. The kit's clock
       gate on the inverted clock stops the strobe at done with no runt pulse.
     - The logic bench, whose comparator model answers 10 ns after its strobe, reaches the expected code
       at every balance point from 0 to 63 with seven offsets of both signs (no failure). The latch
       is left holding the wrong answer before each search, so a decision taken without its own strobe
       shows. The planted fault that registers each decision before its strobe fails 554 checks. The start-up bench at tt reached code 20
       where trim's emulation from .ac amplitudes predicts 23. The start-up imbalance at code 20 is
       0.01 dB, while .ac gives 0.20 dB there, so the three codes are the difference between the
       small-signal and the -20 dBm fundamentals, not a logic fault. The one-LSB agreement that the
       review asked for is therefore not met, as the design notes record under Trim against start-up code.
   * - R2
     - The coupling divider was left out, so balance needed 13 to 38% more gm2 than code 32 gives.
     - high
     - Cc of 10 pF with its bottom plate on rfin and Rb of 1 kohm (alpha near 0.93). The CS bias is
       centred by its fixed current.
     - trim prints the reached code: 23 at tt, 26 at ss_hot, 22 at ss_cold and 3 at ff_cold. ff_cold
       lies outside the 8 to 56 the review asked for; the design notes give the cause under Bias diode
       and M2 at different drain voltages.
   * - R3
     - A positive-peak detector sees the CS output's second-order compression, which moves the
       balance 0.3 to 0.6 dB away from the fundamentals.
     - high
     - Peak-to-peak detection on each side, compared through the averages of opposite peaks.
     - Start-up runs at tt, with the averages replaced by the two positive peaks in a patched copy:
       positive-peak detection reached code 21 and left 0.05 dB of imbalance in the fundamentals,
       peak-to-peak detection reached code 20 and left 0.01 dB. The effect at this CS stage's
       distortion is near 0.04 dB, smaller than the review's estimate.
   * - R4
     - An NMOS current DAC into the CS bias diode lowers gm2 as the code rises.
     - high
     - PMOS DAC sourcing into the diode.
     - trim prints the smallest and largest step of the CS amplitude over the 64 codes. At tt the
       smallest is +0.13%, so the amplitude rises at every code. The planted fault that reverses the
       DAC's polarity fails the start-up imbalance row in the sign-off's faults check.
   * - R5
     - The noise budget was optimistic, and ngspice's source resistor at 85 C reads the noise figure
       low.
     - high
     - Every bench refers the noise figure to a 290 K source. The budget was redone on the kit's own
       gamma, which .noise runs put at 1.2 to 2.2.
     - pytest: a matched 6 dB pad reads 6.02 dB at 290 K and 6.72 dB at 358 K. trim's nf_db is 5.5 dB
       at ss_hot, so the row is pending.
   * - R6
     - A 1 nF input DC block charges with tau near 100 ns, so the CG current is still high at the bit-5
       strobe.
     - high
     - Benches use 100 pF, the most the source may use. The wait lasts three cycles after the
       synchroniser.
     - In the start-up run at tt, rfin averaged over ten tone periods before the bit-5 strobe is within
       0.7 mV of its final value.
   * - R7
     - At ss_cold, 1.62 V and code 63, outn fell under its sink's saturation voltage and the search ran
       away.
     - high
     - The followers are AC-coupled with their gates at vdd, so the output levels no longer move with
       the code, and the sink keeps its margin at both slow corners.
     - The headroom run (``benches/headroom.sp``, in Corners and crossings) at ss_hot, ss_cold and
       ss_hot_passives_low, codes 0 and 63, with the -20 dBm tone, on the schematic. Every device
       stays in saturation. The outn buffer sink keeps 0.121 V over its Vdsat at code 63 at ss_hot
       and 0.189 V at ss_cold, and the start-up at ss_cold reaches code 27 with 0.13 dB of
       imbalance at most over the four corners, so the search no longer runs away.
   * - R8
     - A StrongARM has no decision at a DC operating point, so a DC offset run returns the solver's
       initial guess.
     - medium
     - The offset run holds the input amplitudes static and bisects over clocked strobes in a short
       transient.
     - The offset run, with a 5 mV threshold shift planted on one preamplifier input device, read back
       4.98 mV without mismatch and 5.02 mV on mismatch seed 1, referred to the comparator's input.
       Over 20 seeds at tt the offset in amplitude difference has a sigma of 4.1 mV (detector pair
       3.4 mV, comparator 2.1 mV) against the planned 2.5 mV. trim's 30 samples at ss_hot give 3.9 mV
       and all meet 0.8 dB.
   * - R9
     - An 80 ns low pulse on en between clock edges is missed by the synchroniser, and without a clock a
       synchronous reset never loads code 32.
     - medium
     - en resets the search asynchronously and its release is synchronised.
     - The logic bench sends an 80 ns low pulse on en after every rising edge from the synchroniser's
       first to the last bit's, and holds en high for 3 us with no clock. The search restarted from code
       32 and reached the expected code each time, and without a clock it kept code 32 with done low.
       The Icarus reset test leaves no output unknown.
   * - R10
     - The model's CS term left out alpha and Rb.
     - medium
     - The model's CS term is gamma/(alpha^2 gm2 Rs) with an Rb term.
     - The noise model (``popbalun/model.py``) has both, with alpha, gm2 and gamma from the model
       bench's block runs at the same corner. The model_agreement row reads 0.196 dB at tt (model
       4.63 dB, transistors 4.82 dB at code 31) in the sign-off run of the drawn core.
   * - R11
     - 0.3 mV of ripple with 50 ns of settling cannot both hold for a source-follower peak detector.
     - medium
     - 150 ns of settling in the two-cycle bit, about 3 mV of ripple on the hold capacitor and an RC
       filter before the comparator.
     - Steps of plus and minus 20% in outn's amplitude with 40 mV DC steps: 149.5 ns after the step
       the comparator's input is within 0.10 mV of settled at tt and 0.27 mV at ss_cold, and the
       ripple is 0.09 mV peak-to-peak at tt and 0.16 mV at ff_cold. With the bias current 35% low at
       ss_cold the error reaches 0.37 mV, which misses, as the design notes record under Settling at
       ss_cold with low bias.
   * - R12
     - The acceptance rows are judged on the schematic core, so a layout that adds 150 fF at rfin could
       pass S11 on the schematic and miss it on silicon, and lna_core could land without DRC or LVS.
     - high
     - A configuration of kind analog for lna_core with DRC, LVS and extraction, and every acceptance
       bench on the extracted core, failing when it is missing. IIP3 stays on the schematic.
     - lna_core is drawn (layout/lna_core.tcl) and passes DRC, LVS and its gain row in
       signoff/lna_core.toml. signoff/popbalun.toml gives lna_core its layout, so every bench of
       popbalun simulates the capacitance extraction, IIP3 included, which is the stricter case for
       that stretch row. On the extracted core S11 is -8.37 dB at ss_hot.
   * - R13
     - With en tied to vdd as the supply rises, nothing resets the search, so a random code can be
       frozen with done high.
     - medium
     - en must be held low until vdd is within its range, as the port table states. The datasheet
       states it under Power-up.
     - The start-up bench ramps the supply with en low. A power-on reset is not built.

Review of the first circuit
---------------------------

The first circuit was reviewed by reading its netlists and benches and by its sign-off run at the four
corners. The findings continue from R14. The results are from the sign-off run on the extracted core
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R14
     - The trim range was lopsided and saturated: from code 32 the CS amplitude moved -28% at code 0 and
       +7.7% at code 63 at tt, +4.4% at ff_cold, where the balance sat at code 3 and a step went the
       wrong way.
     - high
     - M2 at L = 0.18 um, whose gain follows its current, and a DAC from 0.06 to 1.91 times the current
       at code 32. At L = 0.18 um the shift between the bias diode's drain voltage and M2's is small
       enough that no drain-matched replica was needed.
     - Locked rows trim_span_low and trim_span_high and the project row trim_steps_rise: -85% and
       +22.4% at worst (ff_cold), smallest step +0.37%. Balance codes 20 to 38 at the four corners.
   * - R15
     - The detector and comparator offset sigma was 4.1 mV at tt and 3.9 mV over the 30 ss_hot samples,
       against near 2.5 mV.
     - medium
     - Larger coupling capacitors, so that the followers' gate capacitance no longer compresses the peak;
       the NMOS follower in an isolated p-well tied to its hold; followers of 24 and 36 um2 on 2.5 uA
       sinks; the preamplifier pair at 80 um2 with the averaging resistors halved for its settling.
       The detectors' gain from outp's amplitude to the comparator rose from 0.46 to 0.59 (design
       notes, Offset sigma above the locked row).
     - Locked row offset_sigma: 2.44 mV over the 30 ss_hot samples, all 30 within the gain and
       imbalance rows, worst imbalance after the search 0.25 dB (``signoff sim signoff/popbalun.toml
       trim --corner ss_hot --samples 30``, extracted core).
   * - R16
     - S11 was -8.75 dB at ss_hot on the schematic, and the coupling capacitor's bottom plate would add
       capacitance at rfin once drawn.
     - high
     - The schematic carried 60 fF at rfin until the layout landed. The drawn core adds 92 fF from rfin
       to ground, 40 fF to xcg and 24 fF to the sink's source. Of the bottom plate's share, 42 fF goes
       to the substrate and 461 fF is fringe to g2, which lies in parallel with Cc. Moving the 42 fF to
       g2 in the extracted netlist changed S11 by 0.02 dB and the noise figure by 0.01 dB at ss_hot, so
       the bottom plate stays on rfin.
     - s11 on the extracted core: -8.37 dB at ss_hot.
   * - R17
     - The noise figure was 5.53 dB at ss_hot against 5 dB.
     - high
     - Attempts 2 and 3, each after a breakdown by device, in the design notes under Noise figure at
       ss_hot. The trim span of R14 costs noise, because the CS term falls with M2's ro.
     - nf_1ghz: 5.69 dB at ss_hot on the extracted core, pending with three recorded attempts.
   * - R18
     - trim's emulation and the start-up reached codes 3 to 5 apart.
     - medium
     - Both codes are reported, and a record searches on the large-signal fundamentals at -20 dBm and
       -40 dBm beside trim's small-signal search.
     - Start-up and trim codes: 29 and 31 at tt, 35 and 38 at ss_hot, 27 and 30 at ss_cold, 19 and 20
       at ff_cold. At tt the -40 dBm search reaches trim's code 30 and the -20 dBm search code 28, so
       two codes come from the paths' compression; trim's code leaves 0.15 dB in the -20 dBm
       fundamentals (in Corners and crossings).
   * - R19
     - The kit's generator cuts a MIM larger than 30 by 30 um, and a buffer comment put the bottom
       plate on the wrong side.
     - high
     - Every MIM is written as units of 29 um or less, as drawn. The buffer netlist now puts the bottom
       plates on the follower's gate, as its comment says.
     - LVS of the drawn core, and trim at every corner on the extracted core.
   * - R20
     - The CG gate-bias output had 26 mV over its Vdsat at ss_hot and the sink 44 mV, and with ss, 85 C,
       1.62 V and low resistors the gate-bias output was in triode.
     - medium
     - The CG gate replica is fed from vdd through 3.5 kohm, so no mirror output sits within 0.2 V of
       vdd. The sink is degenerated by 230 ohm and is 180 um at L = 0.35 um.
     - The headroom run (in Corners and crossings) at ss_hot, ss_cold and that crossing, with the tone, codes 0
       and 63, on the schematic: M3 keeps 0.114 V and M1 0.106 V at worst. The outn buffer sink keeps
       0.091 V at code 63 in the crossing (design notes, Output buffers).


Review of the drawn core
------------------------

The design with lna_core drawn and extracted was reviewed by its sign-off run on a clean clone, by the
start-up bench on a fresh clone, by reading the netlists, layout script, benches and documents, and by
short runs on copies of the schematic. A second review read the plan's change to the core and its bias
by hand. The findings continue from R21, and the results are from the sign-off run of the changed
design at commit 074f12e on the extracted core unless a row says otherwise. Where a row's figure moved
once every drawn block was extracted, the row also gives it from the sign-off run at commit c7f6d44.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R21
     - The search balanced the paths at a CS gain far below the one that cancels M1's noise. At ss_hot
       M1 presented about 80 ohm at rfin, 7 ohm of it from a CG gate bypass of only 3.4 pF, so M1's
       noise reaching outn was 0.43 to 0.50 of what reached outp.
     - high
     - Six gate-bypass units (10 pF), four Cc units, Rb of 1.3 kohm, and M2 at L = 0.15 um on the
       drain-following bias of R22. Cn stays, at 7 by 7 um, because it gives the CS path the gain that
       keeps the balance code inside the DAC's range at tt.
     - The noise breakdown prints rho and the CS gain that would cancel M1's noise. At ss_hot rho at
       1 GHz is 0.43 in the noise breakdown on the schematic with the layout estimate (0.43 to 0.44
       before): the balance is still far from cancellation. nf_1ghz: 4.99 dB at ss_hot, met (5.69 dB before), design notes,
       Noise figure at ss_hot, attempts 4 to 6. With every block extracted (c7f6d44): 5.03 dB at ss_hot,
       unmet and pending, attempt 7.
   * - R22
     - M2 at L = 0.15 um lost its trim span at code 63 because its bias diode sat at Vds = Vgs while
       M2's drain fell with the code.
     - high
     - design/cs_bias.spice: a replica of four of M2's fingers whose drain a folded-cascode amplifier
       holds at M2's drain, low-passed over 5 ns.
     - trim_span_high at every corner: +24.6% at worst (tt). The project row cs_bias_phase_margin
       (at least 45 degrees, loop broken between the amplifier and the replica's gate at codes 0, 32
       and 63): 47.5 degrees at worst (ss_cold). With every block extracted (c7f6d44): +22.8% (tt) and
       56.0 degrees (ss_cold).
   * - R23
     - One trim run held 2.85 GB, so eight in parallel came close to the machine's 24 GB.
     - medium
     - Each plot is destroyed once written and only the nodes that are read are saved.
     - The project row trim_memory (at most 600 MB): 240 MB, with the same figures as before at
       ss_hot. With every block extracted (c7f6d44): 547 MB.
   * - R24
     - The outn buffer sink kept 0.091 V over Vdsat at code 63 with ss, 85 C, 1.62 V and low
       resistors.
     - medium
     - The sink and its diode at L = 0.45 um and a second bypass unit on the sink's gate.
     - The headroom run on the schematic at commit 074f12e: 0.123 V in that case.
   * - R25
     - The review table still read "Planned" for R7 and "Not built yet" for R10.
     - low
     - Both rows now give their runs.
     - Reading.
   * - R26
     - Benches import one another, three near-identical ngspice runners exist, and the model bench
       repeats trim's 64-code sweep.
     - low
     - The amplifier testbench, the trim deck and its readers, the model's block runs, the plot runs
       and one ngspice runner are in the popbalun package (testbench, block_runs, plots, ngspice).
       Every bench is a thin script on them and imports no other bench. The model bench takes its
       64-code amplitudes from its own run of the trim deck. Trim's offset run is a session of its own
       on the offset copy alone (design notes, Trim's offset run slowed by the extracted amplifier).
     - duplicates at commit 7458872 finds no runner pair (one pair is left, the two SystemVerilog
       testbenches' reset sequences). trim and model at tt on the refactored package print the figures
       of the sign-off run at 074f12e (code 57, 19.66 dB, 3.94 dB, model agreement 0.109 dB).
   * - R27
     - The listed levers cannot make balance equal cancellation, because most of M1's 80 ohm comes from
       its own gm and ro.
     - high
     - The noise budget of the change is taken from measured levers. M1 at 1.5 times its gm was not
       tried, because the headroom run leaves the sink 0.106 V at ss_hot with low passives against the
       0.11 V it would take.
     - nf_1ghz and the noise breakdown, design notes, attempts 4 to 6.
   * - R28
     - An amplifier on one 10 uA unit would charge the gate network behind Rb too slowly after en, and
       with en low nothing discharged vbias.
     - high
     - The search's new settle output keeps the replica a diode until the fourth clock edge after en,
       250 ns before the bit-5 strobe, and an en-gated device holds vbias at ground. The CG gate bias
       is switched off with en as well.
     - The project row cs_bias_settling (M2's current within 0.5% over the 50 ns before the bit-5
       strobe): 0.31% at worst (ss_cold). The project row standby_current (at most 50 uA with en low):
       5.6 uA at worst (ff_cold). bias_startup: 380 ns at worst (ss_cold). With every block extracted
       (c7f6d44): cs_bias_settling 0.45% (ff_cold), bias_startup 444 ns (ss_cold).
   * - R29
     - A five-transistor amplifier cannot cover inputs from 0.5 V to vdd with its output near 0.5 to
       0.7 V.
     - medium
     - An NMOS-input folded cascode with its output on the NMOS mirror.
     - The headroom run on the schematic at commit 074f12e: at code 63 at ss_hot M2 keeps 0.083 V and
       the replica is 11 mV inside triode, and the span still holds. At code 0 at ff_cold every device
       of the amplifier keeps at least 0.2 V.
   * - R30
     - Removing the neutralising capacitor was judged on S11 at tt, while the row binds at ss_hot.
     - low
     - Cn is kept at 7 by 7 um, for the balance code rather than for S11.
     - s11 on the extracted core: -8.77 dB at ss_hot; ss_hot_passives_low on the schematic with the
       layout estimate, design notes. With every block extracted (c7f6d44): -8.84 dB at ss_hot.
   * - R31
     - Rb tripled with four Cc units would have given Rb(Cc + Cin2) near 23 ns.
     - low
     - Rb is 1.3 kohm (near 10 ns). The drain low-pass is 5 ns rather than 15 ns, because at 15 ns the
       core's path lagged and the start-up at ss_cold ended 4 codes high with 0.37 dB of imbalance.
     - imbalance_300mhz from the start-up at every corner: 0.066 dB at worst (ss_hot); trim and start-up codes in the design notes.
       With every block extracted (c7f6d44): 0.174 dB (ss_cold).
   * - R42
     - At ff, 85 C with low passives the CS gain stopped rising below balance: 2.54 dB imbalance.
     - high
     - M2 at L = 0.18 um, Cn 5 by 5 um.
     - crossings.toml: 0.034 and 0.057 dB (d804b1a); nf_1ghz 5.43 dB.
