Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. They worked concrete cases by hand and reported faults that
they could show. A second reading of the plan added two cases (S1 and S2 below). The
first circuit was then read as netlists and waveforms, with extra runs at corners outside
the locked set (F1 to F5), and the plan changed after that reading was read once more
(G1 to G5). The drawn core with the model, the logic and the datasheet was read as
netlists, operating points and waveforms, with runs at corners outside the locked set
(H1 to H6), and the plan for the drawn macro was read after that (K1 to K6). The plan was
fixed where a case held, and every case keeps the test or run that covers it. "Not built
yet" means that the part the case needs is not drawn or written yet, and the case stays in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - At ff_hot with a full-scale input, an NMOS in the common substrate with a terminal
       on a boosted node sees 2.8 to 3.0 V from drain or gate to bulk. A cascode bounds
       only drain to source and gate to drain.
     - Every NMOS on a boosted node sits in an isolated p-well over deep n-well, tied to
       its source or to the input. PMOS wells sit on the boosted node. The boost
       capacitor is a MIM. The stress figure counts every terminal pair, bulk included.
     - ``stress`` bench at every corner (DC +FS and -FS, a full-scale tone, track starts,
       power-down entry and exit), printing the worst device and pair and the well
       junction biases. The planted fault that moves a discharge device's bulk to avss
       is not written yet.
   * - R2
     - high
     - At ff_hot, +FS held through a hold: at track start S1's gate reaches Vin + AVDD
       while A still sits at the hold common mode, so Vgd(S1) is 2.13 V.
     - Boost efficiency at most 0.85 at ff_hot, and S1's on-resistance budgeted at
       ss_hot with that drive.
     - ``stress`` bench at ff_hot with DC +FS, printing the peak Vgd(S1) in the first
       0.5 ns of each track and at power-down exit.
   * - R3
     - high
     - With a regular-threshold follower the B window at 1.7 V and -20 C is about
       0.2 V. With low-threshold devices at fs, -20 C it was 0.34 V against a 0.377 Vpp
       swing.
     - Level-shifted feedback in the follower (M2's gate a resistor-set shift above X),
       M1 a low-threshold PMOS in its own well, VCMI from a replica of M1, and fs_cold
       as a corner.
     - DC sweep of fesk_ssf at every corner, run in a scratch harness (the window holds
       at every corner, with 12 mV to spare at ss_hot). ``function`` and ``sfdr`` run at
       fs_cold.
   * - R4
     - high
     - With B floating through all twelve trim updates in park, each code also moved
       the follower's gate charge onto B. The parked step was 15 to 30% larger than in
       hold, so the average under-corrected.
     - In park, S2 re-references B after every trim update and is open for a full
       cycle before each decision. The trimmed offset is measured in normal track and
       hold.
     - ``offset`` bench: calibration, then normal track and hold. The parked step and
       the held step agree in the typical mismatch runs. The forced +10 mV case and the
       64-code sweep are not yet run.
   * - R5
     - medium
     - At ss_cold, S1's injection moves B's common mode 20 to 45 mV below VCMI in hold,
       and with VCMI at its tolerance the negative peak leaves the window.
     - VCMI is set for the held B level, and the window budget carries the step.
     - Sampler harness runs at every corner (B's common mode falls 53 to 66 mV in
       hold). The core transient printing B's common mode against VCMI, and the sfdr run
       with VCMI forced 30 mV off, are not yet run.
   * - R6
     - medium
     - The DAC into one follower moves M1's current by 25 to 40%, so the range is
       lopsided and the average leaves a curvature residue. With 10 + 10 mV of
       untrimmed and comparator offset one search saturates.
     - Budget against the smaller side. Untrimmed offset at most 9 mV and comparator
       offset at most 7 mV (3 sigma). M1's current at code 63 at most 0.8 I1.
     - Trim range measured in a scratch harness at every corner. The 64-code sweep in
       normal hold at every corner and the model-based calibration sweep are not yet
       run.
   * - R7
     - medium
     - A higher code lowers outp - outn. A signed step fails trim_step, and a search
       with the opposite keep rule runs to code 0 and raises sat.
     - trim_step is the magnitude (V(0) - V(63)) / 63. The search keeps a trial bit
       while outp > outn after un-swapping.
     - ``offset`` bench prints trim_step_mv and the final code. The calibration bench
       case with +10 mV that expects a code above 32 is not built yet.
   * - R8
     - medium
     - The 40 offset runs dominate CI time, and a fault on a long row multiplies it.
     - CPU time per simulated microsecond measured at the first landing, ``minutes``
       set on every bench, planted faults on short rows.
     - CI log with each bench's CPU time and the total wall time, recorded in the
       README.
   * - R9
     - answered
     - A drawn core cannot get DRC, LVS or extraction checks in a configuration of kind
       models.
     - The drawn core gets its own configuration of kind analog, and the models
       configuration simulates the extracted core through each leaf's layout key.
     - ``signoff/fesk_core.toml``: DRC, LVS and extraction of the drawn core, whose
       merged extraction every row of ``signoff/fesk.toml`` simulates. The planted layout
       fault (a missing via on both B wires) fails its LVS.
   * - S1
     - high
     - The core's wires between the four drawn cells (A, B, the boosted gates and the
       crossed outputs) would get no DRC, LVS or extraction. 1 fF more coupling from
       S1p's gate to B_p than on the other side gives 2.3 mV of offset that calibration
       cannot remove, because S1 never switches in park.
     - fesk_core is drawn as one assembled layout, with DRC, LVS and extraction on the
       whole, and that netlist replaces the four cells and the estimated wires in every
       row.
     - ``signoff/fesk_core.toml``: DRC, LVS and extraction of the whole core. In the
       extraction each boosted gate has 0 fF to either B.
   * - S2
     - high
     - The follower's loop can pass with B driven and fail in hold, where B is fed only
       through Cs and A's common mode floats. M1's gate capacitance against Cs cuts its
       effective gm, most of all in common mode.
     - The loop is measured in the held state (S1 and S2 off, S3 on, B fed only through
       Cs), and the lower of the differential and common-mode margins is reported.
     - ``stability`` bench, both sides, both modes, 0.2 and 1 pF, codes 0 and 63, at
       every corner.
   * - F1
     - high
     - Crossed corners on the first circuit, 47.66 MHz at -1 dBFS: fs, 85 C, 1.7 V with
       low resistors and capacitors gave 49.3 dBc SFDR (48.8 dB SINAD at 9.4 MHz), ss at
       the same point 51.6 dBc, and fs, 85 C, 1.7 V, high 55.3 dBc. The follower's shift
       was the bench current through a poly resistor, so it moved with the resistor
       corner, which the locked corners pair only with the fast corner.
     - The shift is the Vgs of a diode-connected nfet_01v8_lvt divided by two matched
       high_po legs, so the resistor corner drops out and the shift follows M2's threshold.
     - ``make crossed``: function, sfdr and each block's shortest bench at the 32
       crossings, with the table in the design documentation. Crossings still below a
       limit are listed as pending with their figures.
   * - F2
     - high
     - At tt a 166 mV held step overshot by 15 mV at 3 ns and was still 8.4 mV high
       4.5 ns into hold, where the next stage samples (9.7 mV at ss_hot, 10.6 mV at
       ff_hot). The held loop showed 69 degrees, so the ring came through the floating B.
     - The error was differential: the falling side's M1 pushed the load's charge into X,
       and the loop removed it through its slow gm2/CC pole. A 1.6 kohm high_po resistor in
       series with CC damps the step, and M2 is halved so that the loop's noise band stays
       narrow.
     - Project row ``settling``: full-scale steps of both signs, error 4.5 ns into hold
       against the end of a 50 ns hold, at most 1.75 mV at every locked corner.
   * - F3
     - medium
     - Six fixed-seed mismatch samples of sfdr at ss_hot spread from 55.9 to 58.0 dBc,
       so the nominal figure overstates the margin.
     - SFDR is judged with mismatch.
     - Project row ``sfdr_mismatch``: 8 fixed-seed samples at ss_hot, at least 54 dBc.
   * - F4
     - medium
     - 7,478 s of bench CPU is 62 minutes on a 2-core machine before the extracted core,
       the new rows and the faults, against CI's 120 minutes.
     - Bench CPU at most 12,000 s. Mismatch samples of the offset bench leave out the
       two static code runs, which only the nominal trim step needs.
     - ``make test`` prints every bench's time and the total.
   * - F5
     - low
     - Every bench drove clk from an ideal pulse source.
     - 50 ohm in series with the clock source in every bench.
     - Read in every deck (``rclk``).
   * - G1
     - high
     - In hold B floats, so M1's gate capacitance stretches the held response by
       (1 + Cgs1/C_B). C_B is about 1.1 pF differentially and 0.1 to 0.2 pF in common
       mode, so a 0.6 ns loop needs 4.6 to 8.3 ns to reach 1.75 mV.
     - Checked and not the cause here: M1 at half its width left the error at 22 mV. The
       fix of F2 applies.
     - Project row ``settling``. The ``stability`` bench still opens the loop with B
       floating on Cs.
   * - G2
     - high
     - The high_po spread is 12.5% (14 to 16% for the fixed-width model) plus -2% at
       -20 C and +3% at 85 C, so a 0.30 V shift spans 0.25 to 0.36 V.
     - As F1: the shift is a ratio of matched high_po legs times an NMOS Vgs.
     - ``make crossed`` at every crossing.
   * - G3
     - high
     - M1's n-well is on the output and I1's on avdd, so interleaving them shorts the
       output to avdd and fails LVS, and tying M1's well to avdd brings back body effect.
     - Each M1 sits alone in its own well with end dummies, I1 in an avdd well.
     - LVS of the drawn core in ``signoff/fesk_core.toml``. Each M1 sits in its own n-well
       on its output with its end dummies, and I1 in an avdd well.
   * - G4
     - medium
     - At ff, 85 C, 1.9 V with high capacitance the MIM boost capacitor rises 11.5%
       while S1's gate load does not, so Vgd(S1) reaches 1.91 to 1.94 V before overshoot.
     - Boost sized at that crossing.
     - ``stress`` in ``make crossed`` at ff_85_1v9_high and ff_m20_1v9_high.
   * - G5
     - medium
     - 2 dB of mismatch spread on the worst crossing would leave about 53 dBc.
     - SFDR judged with mismatch at the locked corner with the least margin, and a few
       samples at the worst crossing.
     - Project row ``sfdr_mismatch``, and mismatch samples of sfdr at the worst crossing
       in ``make crossed``.
   * - H1
     - high
     - In track at code 32, MSH, the shift's current source, kept 72 mV of Vsd against a Vdsat
       of 200 mV at ss_hot and gave 4.9 of its 10 uA, because its drain sat at X + Vgs(MD),
       about 1.6 V. The shift fell, X climbed from 0.48 V to 0.62 V and took the bottom of
       M1's window.
     - MD is 1/1 um, near threshold, and matched legs divide its Vgs by 0.53, so H sits
       about 0.85 V above X. M2 is 12 um, and a trim DAC unit that is off dumps into its
       follower's output, so M2's current, and with it X, does not move with the code.
     - Project rows ``window_margin`` (at least 50 mV) and ``source_margin`` (at least
       100 mV) of the ``window`` bench at every locked corner, the ``window`` bench at
       every crossing in ``make crossed``, and the operating points in the design notes,
       Shift source headroom.
   * - H2
     - medium
     - phi1 lifted ctl 40 to 45 mV above avdd through MCU, which set the stress figure at
       1.940 V at ff_hot and 1.9495 V at fs, -20 C, 1.9 V, high.
     - ctl's wiring kept clear of phi1 and of the gate, and MCU's gate fed through RMCU.
       ctl now rises at most 11.5 mV above avdd. The clock generator's outputs still kick
       phi1b, phi2 and phi3 35 to 44 mV past the rails, so the AVDD + 20 mV target is not
       met and stays pending.
     - ``stress`` at every locked corner with the input 10% over full scale and a
       power-down mid-hold, printing ``ctl_lift_mv`` and ``above_avdd_mv``, and at every
       crossing in ``make crossed``.
   * - H3
     - medium
     - MRC's drain junction was 0.2004 V forward at ss_cold at the first track after
       power-down exit, and no row judged it.
     - The boost capacitor grew from 14 to 16 um square. The stress bench prints
       ``forward_bias_v`` and names the junction.
     - Project row ``forward_bias`` (at most 0.2 V) at every locked corner, and the same
       figure at every crossing in ``make crossed``.
   * - H4
     - low
     - The noise bench added the kT/C of a fixed 1 pF, not the extracted Cs, and did not
       refer it through the held gain of about 0.88.
     - The bench takes Cs from the netlist it simulates (the MIM and the wiring between the
       same A and B) and refers the charge sampled on B to the output through the held gain
       that it measures.
     - ``noise`` at tt (it prints Cs, the held gain and the kT/C term), and at the hot,
       low-capacitance crossing ff_85_1v9_low in ``make crossed``.
   * - H5
     - high
     - At fs, 85 C, 1.7 V, low, SFDR was 54.7 dBc (52.2 dBc 0.7 dB closer to full scale),
       one of four mismatch samples gave 53.8 dBc, and settling was 2.25 mV.
     - The window fix of H1. The crossings carry a 56 dBc SFDR target, with 8 fixed-seed
       mismatch samples at the worst crossing.
     - ``make crossed``, with 8 mismatch samples of ``sfdr`` at fs_85_1v7_low.
   * - H6
     - low
     - The VCMI replica is not a scaled copy of M1 (2.14 against 2.60 uA/um, L 0.5 against
       0.65 um), so VCMI spans 0.41 to 0.92 V and the lowest held B was 0.11 V at ss_cold.
     - The replica is kept, and the window bench judges the held B against the window as
       simulated, VCMI's actual level included. VCMI came down 35 mV, because the window is
       narrowest at 85 C and 1.7 V and its top had the least room there.
     - ``window`` prints ``vcmi_error_mv`` at every locked corner and crossing, and its
       margin rows hold with VCMI where it is.
   * - K1
     - high
     - Once the bias is simulated from its layout, the two circuit faults that patch
       ``xschem/fesk_bias.sch`` reach nothing that is simulated.
     - Both faults move into the bias leaf's layout script, with a build that redraws,
       extracts and merges the macro.
     - Not built yet: the macro is not drawn.
   * - K2
     - medium
     - A stress target of 1.90 V cannot hold at 1.9 V, because in hold ctl sits at avdd
       while S1's gate sits at avss.
     - The target is AVDD + 20 mV, with the 1.95 V limit kept and ctl's lift printed on
       its own.
     - ``stress`` at every crossing in ``make crossed``, with ``ctl_lift_mv``.
   * - K3
     - medium
     - A 100 mV bound on the trim DAC's cascoded cell cannot be met by moving X.
     - The DAC's units sit on their own bias at a third of vbn's current density, with no
       cascode, so each keeps its margin by the DAC's own sizing.
     - ``window`` prints ``dac_margin_mv`` at every locked corner and crossing, against
       50 mV.
   * - K4
     - medium
     - A 1% band of incremental gain admits follower HD3 of -61.6 dBc against the -66 dBc
       budget.
     - The window bench samples each follower's DC transfer over the held range at a
       full-scale sine and prints HD3, and the HD2 of the difference between the sides.
     - ``window`` prints ``hd3_dbc`` and ``hd2_difference_dbc``, with a -66 dBc target at
       every crossing in ``make crossed``.
   * - K5
     - medium
     - Supply straps over the whole macro would cross B over the capacitor array and add
       about 8 fF a unit.
     - A ring around fesk_core and no supply metal over the array or the B trunks.
     - Not built yet: the macro is not drawn.
   * - K6
     - low
     - The plan gave MD as 3/0.42 um, where the schematic had W = 0.42 um and L = 3 um.
     - Corrected in the plan. MD is now 1/1 um.
     - Read in the schematic.
