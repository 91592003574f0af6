Design notes
============

Each design failure met while building the first circuit, with its cause and the fix.
Figures are from the run named beside them. "Scratch harness" means a deck outside the
repository that drives one block from ideal sources, and such figures are not sign-off
figures.

Sampler
-------

- **Junction diodes stall the transient.** The kit's p-well to deep n-well diode model
  has a near-zero series resistance, and every transient with it stopped on "timestep
  too small". The diodes are left out of fesk_bootstrap, and the stress bench computes
  those junction biases from the node voltages instead.
- **Hold injection.** With a bare S1, B dropped 160 mV in hold (scratch harness, tt). A
  dummy switch on phi1b next to S1 brought the common-mode step to 53 to 66 mV over the
  corners, which is more than the plan's 20 to 45 mV, so VCMI is set for the held level.
- **Bottom-plate undershoot.** The boost capacitor's bottom plate dipped to -0.52 V at
  track start and put 2.22 V on the device that starts the gate rise. A narrower
  pull-down, a wider recharge PMOS and a 200 fF MIM on the bottom plate reduced the dip
  to -23 mV, at the cost of a slower gate rise (535 ps at ss_hot).
- **Minimum length.** pfet_01v8_lvt has a 0.35 um minimum length in this kit. A shorter
  device gives "could not find a valid modelname".
- **S1 forward-biased in power-down.** With S1's p-well on the input, A decayed to about
  0.3 V in power-down while the input stayed at 1.125 V, which forward-biased S1 and its
  dummy to their p-well by 0.66 V. S1's p-well now sits on the bottom plate of the boost
  capacitor, which is the input while tracking and avss in hold and power-down.
- **phi1b kicked above avdd.** The 64 um dummy's gate carried A's steps straight into
  phi1b, which rose 0.14 V above avdd at power-down exit. The dummy is now 32 um, its gate
  is fed from phi1b through about 2 kohm of poly, and its p-well sits on A. With its
  p-well on avss the body effect weakened it (the hold step grew 19 mV), and at 64 um on A
  it over-compensated (SINAD 40 dB). An 8 kohm feed cost 8 dB of SINAD.
- **Recharge PMOS forward-biased at hold entry.** The gate discharge drained the boost
  capacitor's top plate through the gate transfer switch, which stayed on, so the recharge
  PMOS's drain fell 0.56 V below its well. A PMOS on phi1 now turns the transfer switch off
  first (under 0.2 V at every corner). A well switch for the recharge PMOS was tried and
  dropped, because it loaded the boosted gate and cost 4 dB of SINAD. A series recharge
  device was also dropped, because it was itself forward-biased by 0.5 V.
- **Held nodes floating in power-down.** With S2 and S3 open in power-down, the followers'
  collapse pulled B below avss at entry (S2's drain forward-biased 0.21 to 0.34 V), and at
  exit S2 closed onto a B far from VCMI, which moved A by 0.36 V in 100 ps. The clock
  generator now keeps S2 and S3 closed in power-down (S1 stays open). The stress figure at
  ff_hot went from 2.041 to 1.936 V (``stress`` at ff_hot).
- **phi1b lifted above avdd in the drawn core.** On the first extraction of fesk_core the
  stress figure at ff_hot rose from 1.936 to 1.968 V, on MBP and MDS gate to source. The
  waveforms show phi1b kicked 68 mV above avdd as phi1 rose, while bot stayed within 10 mV
  of avss. phi1 and phi1b ran side by side on metal4 across the core, in the bootstrap
  channels and on their risers, and coupled 27 fF. An avss shield now runs between the two
  lines, an avdd track separates them in each channel, and the phi1b riser sits 4.5 um from
  phi1's, which leaves 2.9 fF (``stress`` at ff_hot).
- **Boosted gate below avss at a track start.** The same extraction put 1.913 V on MTG, top
  to gate, at tt (1.841 V on the schematic) and 2.012 V at ff_m20_1v9_high (1.941 V). Each
  drawn clock line carries about 80 fF of wire, so the phi1 and phi1b edges take about
  200 ps instead of 100 ps, and ctl, with 26 fF of wire (8.8 fF of it beside the gate
  track), fell late. Between MDS turning off and MTG turning on the gate floated, and phi1b
  through MDS, ctl and the step of A at track start pulled it 0.1 V below avss. S1's gate
  reached A only after the first 0.5 ns of a track (-0.04 V at tt). We made two changes:

  - The gate and ctl tracks no longer neighbour each other (4.1 fF left), which gave
    1.986 V at ff_m20_1v9_high.
  - MDS's gate is fed from phi1b through RDS (18 kohm), so the discharge path stays on
    until MTG conducts. MBP stays on phi1b. S1's gate now reaches A within 0.5 ns of a
    track start (0.19 V at tt).

  At hold entry the gate now falls about 80 ps later, after phi2 has opened B. SINAD at
  ss_hot went from 58.2 to 57.1 dB (``function`` at ss_hot), and SFDR at ss_hot is
  58.9 dBc (``sfdr`` at ss_hot, nominal run only). Wake-up is 0.709 us (``wakeup``
  at ss_hot) and power at 4.14 mW (``power`` at tt).

  Tried at ff_m20_1v9_high on the separated tracks and dropped: MCK at 1.0 and 1.2 um
  (1.980 and 1.977 V, with top sagging 0.21 V below avdd), MIN at 8 um (no gain), MCP at
  L = 1 um (1.997 V), MDS at 2 um (1.989 V), and MDS's gate on the dummy node (MDS then
  saw 1.985 V at power-down entry, because the dummy node follows A). These figures come
  from the ``stress`` deck rerun on a hand-edited copy of the extraction, so they are not
  sign-off figures.
- **Top sagging at a track start.** The drawn wiring adds about 34 fF to the boosted gate,
  and the charge it draws from top before MIN lifts bot let top fall 0.204 V below avdd at
  tt, which forward-biased MRC's avdd side into its well. MRC is now 16 um in two fingers.

The stress figure on the extracted core, before and after these changes:

=================  ===========================  ===========================
Corner             Before                       After
=================  ===========================  ===========================
tt                 1.913 V, MTG top to gate     1.845 V, MCP ctl to gate
ff_hot             1.968 V, MBP phi1b to avss   1.940 V, MTG ctl to gate
ff_85_1v9_high     1.973 V, MDC mid to avdd     1.940 V, MCP ctl to gate
ff_m20_1v9_high    2.012 V, MTG top to gate     1.944 V, MTG ctl to gate
=================  ===========================  ===========================

The limit is now set by ctl, which phi1 lifts 40 to 45 mV above avdd through MCU before MCK
pulls it down, while the gate is still at avss. The schematic shows the same 1.941 V at
ff_m20_1v9_high. The least junction margin is MRC's avdd side at a track start, forward by
0.190 V at ff_m20_1v9_high and 0.188 V at tt against the 0.2 V limit. The crossed corners
were run from a scratch copy of ``sweeps/crossed.toml`` that simulates the extracted core;
the sweep itself now does so too.

- **ctl lifted above avdd at a track start.** With the over-range case in ``stress`` (the
  input 10 % over full scale, a power-down entered and left mid-hold), the figure was 1.8453 V
  at tt, 1.7449 V at ss_cold, 1.7472 V at fs_cold, 1.7450 V at ss_hot, 1.9400 V at ff_hot,
  1.9495 V at fs_m20_1v9_high and 1.9402 V at ff_85_1v9_high, each time ctl against S1's gate
  or bot with ctl 43 to 52 mV above avdd (``stress`` of 3ca4fe5 on the circuit of 483c243).
  The over-range case changed none of these figures. In hold ctl sits at avdd while the gate is
  at avss, so the figure cannot fall below AVDD, and the target is AVDD + 20 mV.

  Most of the lift came from the drawn wiring. With the extracted 2.8 fF from phi1 to ctl set to
  zero, the lift at ff_hot fell from 42 to 15 mV, because the ctl risers of MCK and MCU ran
  0.7 um beside their own phi1 gate risers for about 10 um each. The rest is MCU's own channel
  charge, which phi1 pushes onto ctl before MCK conducts. These attempts were dropped (the
  stress deck cut to 42 ns and rerun on hand-edited copies of the extraction, so they are not
  sign-off figures):

  - MCU at 1 and 4 um gave 42 and 40 mV against 42 mV at ff_hot. At 1 um top fell 0.29 V
    below avdd at hold entry, because MTG turned off later.
  - A capacitor of 2 to 6 fF from phi1b onto ctl gave 35 to 28 mV. phi1b falls after phi1 has
    risen and first kicks up, so it cannot cancel the edge.
  - MCP at 4 um gave 27 mV, but it then fights MCK at a track start, and S1 was forward-biased
    by 0.41 V at ff_hot.
  - MCK at 1.2 um left the lift as it was and let top sag 0.25 V at ff_hot.
  - 20 and 40 fF from ctl to avss, with MCU at 3 and 4 um to keep the hold entry, gave 23 and
    21 mV at ff_hot, and S1's gate fell 27 mV below avss at ss_cold because MTG turned on later.
  - The layout change below alone gave 26 to 29 mV. ctl also lost the 2.4 fF it had to the
    dummy node, which falls at a track start. Taking ctl across to the upper channel on MCK's
    riser, to drop its long tracks, cut ctl to 15 fF and raised the lift to 29 to 34 mV.

  We made two changes. In the drawn bootstrap no ctl riser runs beside a phi1 or gate riser
  any more. MCK's phi1 and MCP's gate are carried on metal2 to risers of their own, MCH's gate
  joins MIN's riser, MTG's ctl riser sits outside its top riser, and ctl takes the outer track
  of each channel and the outer column where they join. This leaves 0.65 fF from phi1 to ctl
  and 0.92 fF from the gate to ctl, against 2.8 and 4.1 fF. MCU's gate is fed from phi1
  through RMCU (high_po, 0.35 by 15 um, 15.9 kohm at tt), so MCK already holds ctl when MCU
  lets go. The lift is now 9.7 to 11.5 mV at every locked corner and both crossings (table
  below).
- **Recharge PMOS forward-biased at the first track after pd exit.** MRC's avdd side was
  forward-biased by 0.2002 V at ss_cold in the same run. The gate draws its charge from top
  through MTG before MIN lifts bot, which happens only once the gate is a threshold above the
  input, and MRC turns off as the gate rises. CB is now 16 um square (520 fF against 400 fF),
  which gives 0.1696 V at ss_cold and at most 0.1570 V at the other locked corners (``stress``
  at af90bb4). The gate drive late in a track rises from 0.77 to 0.82 of avdd at ss_hot and
  from 0.73 to 0.78 at ff_hot. Dropped on the way:

  - MIN on nfet_01v8_lvt, with CB at 15 um, gave 0.1632 V at ss_cold, but SINAD at ss_hot fell
    to 57.80 dB, against 57.86 dB with the regular MIN (``function`` at ss_hot at 3ca4fe5, and
    its deck rerun on the extraction with the regular MIN). At 5 um the low-Vt MIN loaded the
    gate and cost 0.2 dB of SFDR at ss_hot.
  - MRC at 24 um gave 0.196 V at ss_cold and loads the gate as well.
  - MCK at 0.42 um gave 0.14 V, but S1's gate fell 29 mV below avss at ss_cold.

  ``function`` at ss_hot gives 58.03 dB SINAD (57.82 dB before), ``sfdr`` at ss_hot 60.41 dBc
  (59.78 dBc), and ``settling`` at fs_cold 1.257 mV (1.317 mV), all at af90bb4 against
  483c243.
- **S1's gate below avss at a track start (open).** The bootstrap's own worst pair is now MRC's
  top against S1's gate at a track start, 36.0 mV above avdd at ss_cold, 27.2 mV at ss_hot and
  26.1 mV at tt (``stress`` at af90bb4, pairs on the clock lines left out). The gate floats
  between MDS turning off and MTG turning on. A's step at the start of a track (0.25 V at
  ss_cold) pulls it 23 mV below avss through S1's overlap, and bot, charged from ctl through
  MCK, lifts top 12 mV above avdd. Tried and dropped (scratch reruns as above):

  - RDS at 30 um (31 kohm) kept the gate within 10 mV of avss, but SINAD at ss_hot fell to
    56.96 dB, because the gate rise starts later. A diode from phi1b onto delayed, which keeps
    the hold entry as fast as before, gave 56.91 dB, so the loss is at the track start.
  - A small NMOS from the gate to bot, switched by ctl, held the gate within 14 mV, but its
    drain was forward-biased by 0.35 V at hold entry, when the gate falls below bot.
  - MCK at 0.8 um gave 20 mV below avss and let top sag 0.18 V at ss_cold.
- **Clock lines above avdd (open).** With ctl fixed, the figure is set by the clock
  generator's outputs. phi3 rises 42 mV above avdd at ss_cold (S3's NMOS gate against avss),
  phi1b 44 mV at fs_m20_1v9_high (MBP), phi2 38 mV at ff_hot after pd exit (S2), and phi3b
  falls 32 mV below avss at ss_cold (S3's PMOS gate against avdd). Each kick comes just before
  its line switches, from the channel charge of the output stage's PMOS (or NMOS) as its input
  starts to move. After pd exit B and VCMI also rise through S2's channel into phi2, which the
  stage's 6 um PMOS holds. Scratch reruns at ss_cold changed phi3's kick from 39 mV to 37 mV
  with the predrivers halved, to 48 mV with the output stages doubled (the kick scales with the
  PMOS), to 27 mV with 30 fF more on phi3, and to 34 mV with low-Vt output NMOS. 20 mV needs
  output stages that switch make-before-break, or slower edges on every clock line, which
  changes the clock generator's timing, so it is left open.

The stress figure with the over-range case, before (``stress`` of 3ca4fe5 on the circuit of
483c243) and after (``stress`` at af90bb4). After the change every figure is set by a clock
line (S3's NMOS gate on phi3, MBP on phi1b or S2 on phi2).

===============  =================  =================  =================
Corner           Stress             ctl above avdd     Forward bias
===============  =================  =================  =================
tt               1.8453 / 1.8354 V  47.8 / 11.5 mV     0.1882 / 0.1570 V
ss_cold          1.7449 / 1.7420 V  46.6 / 10.7 mV     0.2002 / 0.1696 V
fs_cold          1.7472 / 1.7415 V  50.3 / 10.8 mV     0.1724 / 0.1454 V
ss_hot           1.7450 / 1.7379 V  46.7 / 11.5 mV     0.1644 / 0.1426 V
ff_hot           1.9400 / 1.9378 V  43.4 / 10.5 mV     0.1701 / 0.1471 V
fs_m20_1v9_high  1.9495 / 1.9442 V  52.2 / 11.1 mV     0.1762 / 0.1468 V
ff_85_1v9_high   1.9402 / 1.9358 V  43.6 / 9.7 mV      0.1585 / 0.1386 V
===============  =================  =================  =================

The stress run is now 0.345 us long instead of 0.29 us, and took 64 to 87 s of CPU at the
locked corners (96 and 100 s at the two crossings) at af90bb4, with other runs on the machine.

Follower, trim DAC and bias
---------------------------

- **Negative phase margin in hold.** The first follower showed -2 degrees
  (differential, 1 pF) in the held state. B floats in hold, so M1's gate capacitance
  against Cs cut M1's effective gm by 40%, and gm2 was above gm1. M1 became shorter and
  narrower (L = 0.65 um), M2 a weak low-threshold device, and 3.2 pF of MIM at X
  overdamps the loop. The ``stability`` bench now gives 70 to 75 degrees at every
  corner.
- **Gain droop.** At L = 0.35 to 0.5 um M1's intrinsic gain was only 11 to 22, which
  showed in the follower's gain. L = 0.65 um fixed it.
- **Noise.** The first cut gave 298 uVrms against 250. Noise of the current sources at X
  is referred to the output through 1/gm1. The shift current went from 30 to 10 uA, M1
  got more current and M2 became narrower, which gave 230 uVrms (``noise`` at tt).
  Doubling I1's overdrive saved another 5 uV but cost 70 mV at the top of the B window,
  so it was reverted.
- **Model bin.** nfet_01v8 at L = 2 um with a total width of 5 to 7 um stops ngspice
  with "Pclm is not positive". The DAC units are therefore single devices with ``mult``,
  so the units of one bit share one mismatch draw.
- **VCMI did not follow the supply.** A plain avdd - I R level made the top edge of the
  window fail by 60 mV at ff_hot. VCMI now comes from a divider around the M1 replica.
  The divider drew 45 uA in power-down, so a switch opens it there, and that switch was
  widened because its 640 ohm moved VCMI by 43 mV.
- **Trim step too large in the macro.** The DAC gave 0.725 mV a code in the scratch
  harness, where B is driven, but 0.83 mV in the ``offset`` bench, where B floats in
  hold (tt, whole macro). The unit was narrowed from 1.68 to 1.47 um, for 0.75 mV.
- **Held output 21.6 mV off at 4.5 ns.** The ``settling`` bench gave 21.6 mV at tt, 24.9 mV
  at ss_hot and 26.6 mV at ff_hot (commit 294ccb5). The waveforms show a differential
  error, mostly on the side whose output falls. That side's M1 carries the 1 pF load's
  charge into X, which rose by up to 70 mV on the 3.2 pF CC, and the loop then removed it
  through its slow pole, gm2 / CC, about 1.3 ns. The held output overshot by 8% at 3 ns
  and was still 20 mV high at the sampling instant, while B followed the output through
  M1's gate capacitance. M1's gate capacitance was not the limit. M1 at 100 um gave
  22.0 mV. Holding A's common mode was not tried, because the error is differential.
  Three attempts failed before the fix (scratch harness copies of the ``settling`` and
  ``noise`` decks, tt):

  - CC of 1.6 pF gave 7.0 mV and 1.2 pF gave 4.5 mV, with a 17% ring, 55.8 degrees and
    255 uVrms.
  - Doubling M2 gave 15.2 mV.
  - A 1.6 kohm resistor in series with CC gave 0.27 mV but 286 uVrms. The zero widens the
    band over which the current noise at X reaches the output, and the noise of I2 went
    from 50 to 108 uVrms.

  The fix keeps the 1.6 kohm zero (RZ, high_po 2/8.6 um) and halves M2 to 6/0.5 um. The
  smaller gm2 narrows the loop's noise band again. Figures at commit fd1903e:
  ``settling`` 0.43, 0.63, 0.23, 0.59 and 1.33 mV at tt, ss_cold, fs_cold, ss_hot and
  ff_hot, ``noise`` 241.0 uVrms at tt, ``stability`` 69.8 degrees at worst (ss_cold) and
  106 degrees or more in common mode. Note that ff_hot keeps only 0.42 mV of margin. Its
  loop is the fastest and its zero resistor the lowest, so it rings the most.
- **Window over crossed corners.** The shift was 10 uA through high_po, so X moved with
  the resistor corner from 0.33 to 0.58 V. At fs, 85 C, 1.7 V with low resistance the
  ``sfdr`` bench gave 49.35 dBc. Its held samples give the same spur when taken
  anywhere from 8 to 9.9 ns into the period, so the cause is static. A DC transfer of
  one follower with the hold common-mode step (110 mV at that crossing) gave -58.4 dBc
  of HD3, and a longer shift resistor improved it to -70.6 dBc at the same corner. The
  limit is therefore M1's source-drain voltage at the lowest B. At the same crossings
  with high resistance, the DAC cascode needs X above 0.43 to 0.48 V, and it was in
  triode by up to 90 mV at ff, 85 C, 1.9 V, high.

  The shift is now a ratio. MSH's 10 uA feeds a diode-connected nfet_01v8_lvt (MD,
  0.42/3 um) from node H to X, and two matched high_po legs (RSA and RSH, 160 um each)
  divide its Vgs, so shift = Vgs(MD) RSH / (RSA + RSH). The resistor corner drops out,
  and Vgs(MD) follows the NMOS threshold of M2. Over tt and all 32 crossings (scratch
  harness DC sweep at commit fd1903e), X spans 0.37 to 0.57 V over corners and B, against
  0.33 to 0.58 V before, and the low and high resistor corners of one crossing now differ
  by less than 10 mV.
  Three attempts failed (scratch harness DC sweep and DC transfer):

  - The diode alone, with no divider, put X at 0.25 to 0.35 V, with the DAC cascode in
    triode at every corner.
  - M2 at 3 to 5 um with a larger ratio made X move by 95 to 140 mV over B at 85 C and
    1.7 V, because I1's output conductance moves M2's current with the output. HD3 went
    to -48 to -56 dBc.
  - MI1 and its reference MPD at L = 1 um flattened X over B and gave -66 to -71 dBc at
    the hot crossings. The added output capacitance then raised the held error to 2.5
    to 7.9 mV.

  The crossings, at 47.66 MHz and -1 dBFS:

  .. list-table::
     :header-rows: 1

     * - corner
       - ``sfdr`` before
       - ``sfdr`` now
       - ``function`` SINAD now
     * - fs_85_1v7_low
       - 49.3 dBc
       - 53.60 dBc
       - 54.53 dB
     * - ss_85_1v7_low
       - 51.6 dBc
       - 55.84 dBc
       - 56.54 dB
     * - fs_85_1v7_high
       - 55.3 dBc
       - 52.87 dBc
       - 53.57 dB
     * - sf_m20_1v7_high
       - not run
       - 69.80 dBc
       - 70.09 dB

  The ``sfdr`` figures of the crossings are from commit e44e9cc and the ``function``
  figures from fd1903e, which differ only in the DAC unit. At ss_hot ``sfdr`` fell from
  57.42 to 55.66 dBc (fd1903e).
  The window is still too narrow at 85 C and 1.7 V. The DAC cascode wants X above 0.43
  to 0.48 V there, while M1 wants X low at the lowest B, and the smaller M2 lets X move
  more with B. The DAC cascode keeps less than its 50 mV at every 85 C crossing, down to
  -17 mV at sf_85_1v9_high, and the lowest DAC unit keeps 14 to 46 mV at every corner, as
  before, because vbnc sets that margin and X does not. These crossings remain unmet after
  three attempts.
- **Trim step below 0.70 mV.** With the smaller M2 the ``offset`` bench gave a trim step
  of 0.696 mV at tt (commit e44e9cc). The DAC unit went from 1.47 to 1.58 um, which gave 0.731 mV
  (``offset`` at tt, commit fd1903e). The trimmed offset of two mismatch samples was 0.005
  and 0.153 mV there. The other six samples and corners were not rerun.

- **Crossed corners on the drawn core.** ``make crossed`` ran every bench that a block needs
  at the 32 crossings on the extracted core, first at a76b429, again at e58e808 after the
  damping branch at X, and a third time at b8ed426 after the B shields and M1's drain metal
  (table in ``doc/crossed_corners.rst``, from the third run).

  - SFDR at least 57.97 dBc at a76b429, 54.75 dBc at e58e808 and 54.68 dBc at b8ed426, each
    at fs_85_1v7_low, so the damping branch cost 3 dB there and that crossing misses the
    56 dBc target. SINAD is at least 57.08, 54.07 and 54.03 dB, against the 52 dB target.
  - Settling misses at 16, 14 and 14 crossings, worst 3.12, 3.12 and 3.09 mV.
  - Power-down current (9.57 uA at fs_85_1v9_low), phase margin (92.3 deg or more) and stress
    (1.9495 V at fs_m20_1v9_high) meet their limits at every crossing in all three runs.
  - The trimmed offset met 2 mV at every crossing at a76b429 and at b8ed426 (0.056 mV or
    less, nominal devices). At e58e808 signoff refused every value, because it took a
    0.0479 mV figure for one printed without its unit prefix; the sweep's offset bench now
    states that the figure is printed in mV.
  - Fixed-seed mismatch samples of ``sfdr``: four at fs_85_1v7_high, the worst crossing on the
    schematic, gave 60.1 to 62.2 dBc at a76b429 and 56.4 to 58.3 dBc at e58e808. At
    b8ed426 they ran at fs_85_1v7_low, the worst crossing on the extracted core, and gave
    53.80 to 55.04 dBc: sample 3 is 0.2 dB under the 54 dBc limit. This is the same window
    of M1 at 85 C and 1.7 V that the Follower section's three attempts address, and no
    further attempt has been made on it.

  The tree of the first run was marked dirty because the design notes and the offset
  bench's stop time were edited while it ran, after its offset runs had finished.
- **Held response ringing on the extracted core.** On the drawn core the held output rang
  with a period of about 3.5 ns, and at ss_hot the sampling instant fell in a dip: 2.53 mV
  against 1.75 mV (``settling`` at ss_hot, after the B straps were rerouted), where the
  schematic gave 0.59 mV. ``make crossed`` found 16 of the 32 crossings above 1.75 mV, worst
  3.12 mV at fs_85_1v9_high. The held loop itself shows 79 degrees or more.

  A step ten times smaller gives the same relative overshoot (about 10%), so the response is
  linear. X carries a differential excursion of about 0.8 times the step, and B and A
  overshoot with the output through M1's gate capacitance. The error at 4.5 ns has two
  parts that move with the resistor corner in opposite directions:

  - At high resistance a ring from the pole at X, RZ against the capacitance of X. The
    extraction adds wiring at X that the schematic lacks (81 fF to avss, 47 fF to vbn,
    32 fF to out, 10 fF to B per side). With the 128 fF to avss and vbn removed from the
    extracted netlist, ss_hot gave 1.63 mV. Removing B to X or B to out changed it by less
    than 0.15 mV.
  - At low resistance a slow tail. The drain of MSH sits at X + Vgs(MD), so MSH's current,
    and with it Vgs(MD) and the shift, follows X. The shift differs between track and hold
    by up to 10 mV on one side, and with the 0.8 pF CSH across legs of about 75 kohm the new
    value takes about 60 ns to arrive. At fs_85_1v7_low g - x was still 4.6 mV off at the
    sampling instant. The charge that the X excursion leaves on CC through RZ adds to it.

  Sweeping RZ only trades one part against the other. At ss_hot a length of 4, 6, 7, 8.6,
  11, 14 and 17 um gave 3.20, 0.47, 1.27, 2.47, 4.32, 5.96 and 7.08 mV, but at 6 um ff_hot
  rose from 0.88 to 3.92 mV and fs_85_1v7_low from 2.80 to 6.02 mV.

  The fix shrinks CSH to 10 x 10 um (0.2 pF), so the shift settles about four times
  faster, and adds a damping branch from X to avss: RD (high_po, 2 x 17 um, about
  3.2 kohm) in series with CD (MIM, 20 x 20 um, 0.8 pF). The branch lowers the impedance
  of X above about 60 MHz, which brings the loop's crossing down from the pole at X, and it
  carries no DC current. CD and RD are drawn above CC and RZ in the follower column.

  Attempts that failed (scratch copies of the ``settling`` run folders with the
  extracted core, signoff's compatibility mode, one run each):

  - CC of 4.8 pF with RZ at 7 um gave 3.69 mV at ss_hot, and 2 pF with RZ at 6 um gave
    8.25 mV at ff_hot. Either the ring or the charge left on CC grows.
  - The damping branch alone gave 0.21 mV at ss_hot and 0.66 mV at fs_85_1v9_high, but
    2.69 mV at ff_hot and 4.84 mV at fs_85_1v7_low, because the lower mid-band gain leaves
    the shift tail in place.
  - M2 at 12/1 um gave 0.56 mV at ff_hot but 3.57 mV at ss_hot. MSH at 8/1 um cut the tail
    (1.79 mV at fs_85_1v7_low) but lowered the shift by 70 mV, which moves the window.
  - CSH of 0.1 pF with the damping branch gave 0.70 mV at fs_85_1v7_low but failed the
    cold corners (2.04 mV at ss_cold, 2.36 mV at fs_cold).

  Figures with the fix (``signoff sim``, one run each, extraction of this change):

  .. list-table::
     :header-rows: 1

     * - row and corner
       - before
       - now
     * - ``settling`` tt
       - 1.05 mV
       - 0.61 mV
     * - ``settling`` ss_cold
       - 0.98 mV
       - 1.11 mV
     * - ``settling`` fs_cold
       - 1.51 mV
       - 1.42 mV
     * - ``settling`` ss_hot
       - 2.53 mV
       - 0.53 mV
     * - ``settling`` ff_hot
       - 0.87 mV
       - 0.90 mV
     * - ``settling`` fs_85_1v9_high
       - 3.20 mV
       - 2.06 mV
     * - ``settling`` ff_85_1v7_high
       - 3.17 mV
       - 2.53 mV
     * - ``settling`` ss_85_1v7_low
       - 2.20 mV
       - 2.17 mV
     * - ``settling`` fs_85_1v7_low
       - 2.86 mV
       - 2.37 mV
     * - ``noise`` tt
       - 218.8 uVrms
       - 208.9 uVrms
     * - ``stability`` ss_cold
       - 79 degrees
       - 106.4 degrees
     * - ``offset`` tt, trim step
       - 0.730 mV
       - 0.726 mV
     * - ``sfdr`` ss_hot, nominal
       - 64.8 dBc
       - 60.05 dBc

  The damping branch costs 5 dB of SFDR at ss_hot. The same deck without CD gave 65.56 dBc
  and with CSH back at 0.8 pF 60.53 dBc (scratch copies of the ``sfdr`` run folder), so the
  lower mid-band loop gain is the cause. The row keeps 6 dB to its limit of 54 dBc, but only
  0.05 dB to the 60 dBc stretch target.

  The "before" figures of ff_85_1v7_high and ss_85_1v7_low come from the scratch deck with
  the previous extraction, the others from ``signoff sim``. Every locked corner now meets
  the row. The four crossings above still miss it by 0.3 to 0.8 mV, and the other 28 were
  not rerun. The damping branch and RZ are both high_po, so the balance between ring and
  tail still moves with the resistor corner. Less wiring capacitance at X (the I2 rows and
  the x trunk) is the next lever.
- **Trim DAC cell out of headroom.** Once the follower set X lower (c473498), no device of
  the cascoded DAC cell kept its 50 mV of Vds - Vdsat. The cell was a unit of 1.58/2 um on
  vbn, a bit switch and a 20/0.5 um cascode on vbnc (about 1.04 V), on both X_p and X_n's
  fixed 32 units. At code 63 the DAC's own current pulls X_p down to 0.22 to 0.32 V, and a
  unit at vbn's current density has the Vdsat of I2, 0.15 to 0.22 V. The cascodes were in
  triode at every corner and the units of X_p at code 63 kept -76 to -15 mV. The table
  below gives the worst margin over the held B range (VCMI - 0.33 V to VCMI + 0.175 V) and
  codes 0, 32 and 63, from a DC sweep of the follower, bias and DAC schematics (scratch
  harness, c473498 before and ed0406b after).

  .. list-table::
     :header-rows: 1

     * - corner
       - X_p units before
       - X_p cascode before
       - X_n unit before
       - X_n cascode before
       - X_p units now
       - X_n unit now
     * - tt
       - -44 mV
       - -84 mV
       - 19 mV
       - -31 mV
       - 123 mV
       - 212 mV
     * - ss_cold
       - -29 mV
       - -67 mV
       - 29 mV
       - -21 mV
       - 119 mV
       - 199 mV
     * - fs_cold
       - -22 mV
       - -69 mV
       - 35 mV
       - -27 mV
       - 111 mV
       - 187 mV
     * - ss_hot
       - -63 mV
       - -111 mV
       - 10 mV
       - -41 mV
       - 136 mV
       - 247 mV
     * - ff_hot
       - -63 mV
       - -103 mV
       - 5 mV
       - -41 mV
       - 127 mV
       - 226 mV
     * - worst of the 32 crossings
       - -76 mV (sf_85_1v7)
       - -112 mV (fs_85_1v7)
       - -9 mV (sf_85_1v7_high)
       - -51 mV (ff_85_1v7_low)
       - 100 mV (ff_m20_1v7)
       - 174 mV (ff_m20_1v7_high)

  The units now sit on their own gate. vbnc comes from a diode of 11 unit devices that MPC
  feeds with 40 uA, as MPN feeds vbn, and each unit is one 4.74/2 um device (mult for the
  binary weights), so the units run at a third of vbn's current density, about 3.5 uA
  each, with a Vdsat of 0.09 to 0.13 V. The cascode is gone on both sides, and the switches
  carry 2 units per um, which drops less than 10 mV at code 63. The DAC's port list lost
  vbn. Attempts that failed (same harness, tt, the locked corners and the crossings):

  - Cascode kept, widened to 80/0.5 um, with its gate swept from 0.55 to 0.95 V by an
    ideal source (tt, ss_hot and the two worst crossings). At code 63 the unit and the
    cascode never both held their margin, and the best gate (0.90 V) left -54 mV at
    sf_85_1v7_low. The stack needs about 0.32 V under X, and X_p has 0.21 to 0.30 V
    there.
  - No cascode, units still on vbn at 1.58/2 um. The worst was 33 mV at sf_85_1v7, where a
    vbn-density unit has 0.21 V of Vdsat.
  - A long single unit on vbn (2.77/4 um, no cascode). The kit's nfet_01v8 threshold falls
    with length at a fixed gate voltage (0.551 V at 2 um, 0.538 V at 4 um, tt), so Vdsat
    rose and the worst fell to 23 mV at sf_85_1v7.
  - A short unit on vbn (1.04/1 um). The worst was 39 mV at sf_85_1v7_low, with a third
    of the gate area for matching.
  - Units of several fingers on vbnc (6.32 um, nf = 4). ngspice stopped with "Pclm is not
    positive", as in the model bin note above, because the kit selects the bin by the total
    width. A diode of 1.58 um fingers against 3.16 um units sat in another bin and gave a
    quarter less current than the ratio. Units and diode are therefore the same single device.
  - A diode of 10 devices gave 0.8075 mV a code at tt (``offset``, ``--samples 0``). The old
    cell lost about 8% of its current in triode at code 63, so its 0.7025 mV (c473498) had
    hidden the unit's full weight. With 11 devices the step is 0.7504 mV.

  The cell's output conductance into X is now 10 to 55 uS over X's range at codes 32 and 63,
  against 8 to 300 uS for the old cell, whose cascode entered triode as X fell. The DC
  transfer of follower p gives 0.3 to 1.4 dB less HD3 than before at tt, ss_hot, ff_hot,
  ff_85_1v7_low and fs_85_1v7_low. M1 carries at most 0.75 of I1 at code 63 (0.72 before).

  Runs at ed0406b (``signoff sim``, one corner each, schematic DAC and bias):

  .. list-table::
     :header-rows: 1

     * - corner
       - trim step before (c473498)
       - trim step now
       - V(0) - V(32)
       - V(32) - V(63)
       - step range over the codes
     * - tt
       - 0.7025 mV
       - 0.7504 mV
       - 26.29 mV
       - 20.97 mV
       - 0.602 to 0.901 mV
     * - ss_cold
       - 0.6092 mV
       - 0.6394 mV
       - 22.40 mV
       - 17.87 mV
       - 0.514 to 0.767 mV
     * - fs_cold
       - 0.6742 mV
       - 0.7166 mV
       - 25.06 mV
       - 20.07 mV
       - 0.580 to 0.856 mV
     * - ss_hot
       - 0.7262 mV
       - 0.7931 mV
       - 27.76 mV
       - 22.19 mV
       - 0.634 to 0.946 mV
     * - ff_hot
       - 0.7960 mV
       - 0.8764 mV
       - 30.70 mV
       - 24.50 mV
       - 0.701 to 1.049 mV

  The trim steps come from ``offset`` and the ranges from the ``code_sweep`` bench of
  ``sweeps/review.toml``. Every step over the 64 codes has the right sign at every locked
  corner, and the smaller side at ss_cold is 17.87 mV against the 16 mV that the offset
  budget needs (15.89 mV at 4e5995b). Against c473498, ``stability`` (codes 0 and 63) went
  from 96.3 to 90.2 degrees at ss_cold and from 87.2 to 83.7 degrees at ff_hot, both in common
  mode with 1 pF at code 63. ``noise`` went from 209.4 to 212.4 uVrms at tt, because the units
  run at a higher gm for their current. ``wakeup`` at ss_cold is 0.709 us as before, and
  ``offset`` at tt with its 8 mismatch samples trims to 0.56 mV at worst (0.62 mV before).
  ``power`` at tt rose from 4.19 to 4.22 mW, as MPC now draws 40 uA instead of 10 uA, and
  ``pdcurrent`` at ff_hot stays at 6.90 uA.

  Two points stay open:

  - The step follows M1's overdrive, while the DAC current follows the bench current, so it
    spans 0.64 to 0.88 mV over the locked corners, a ratio of 1.37 against the 1.14 of the
    0.70 to 0.80 mV band. The row is judged at tt alone. The old cell spanned 0.61 to 0.80 mV,
    a little narrower because its cascode lost more current at the hot corners. Holding the
    band at every corner needs a DAC reference that follows gm1, which no sizing of this cell
    gives.
  - The DAC now delivers its full current at code 63, so X_p sits up to 32 mV lower there
    than with the old cell. I2 (MI2, on vbn) keeps 41 to 64 mV of Vds - Vdsat at code 63
    over the locked corners and three of the worst crossings, against 73 to 91 mV before. Its
    100 mV target holds at code 32 (122 mV or more).

Drawn core
----------

The switches, the sampling capacitors, the plate switches and both followers are drawn as
one cell by ``layout/fesk_core.tcl``, and every bench simulates its extraction.

- **Fingers extracted one by one.** Magic extracts every finger as a device of its own, so
  one follower came back as 324 devices against 8 in its schematic. Written as 1 um fingers,
  the kit's models also give a different current than for the schematic's total width with
  nf: a follower alone at tt had out 21.6 mV low and X 57.7 mV high against its schematic
  (DC operating point, scratch deck). ``layout/merge_fingers.py`` joins parallel fingers into
  one device with nf and drops devices whose terminals all sit on one net, which put the
  same follower within 3 mV of its schematic and cut a short transient from 21.1 to 0.17 s.
  The core extracts as 70 devices against 74 in its schematic.
- **Substrate on a p-well in our own extraction.** A first extraction of our own, run in
  Magic on the hierarchical layout, named the n-side switch's isolated p-well as the
  substrate and hung every substrate capacitance on it. That p-well then discharged over
  50 ns instead of 2 ns, and A's common mode drifted 0.26 V during a 50 ns hold
  (``settling`` at tt gave 52.6 mV). The merge now starts from Magic's flat extraction as
  signoff writes it, which keeps the substrate on avss and the schematic's net names.
- **Folded shift resistors.** RSA and RSH are 160 um legs folded eight times by the kit's
  generator. Magic extracts 0.4875 um less for each fold, so the first draw extracted as
  156.75 um and failed LVS. The script now sizes each leg for an extracted 160.03 um.
- **B parasitics above budget.** On the first draw each B carried 135.6 fF (b_p) and
  136.9 fF (b_n) of wiring against a 60 fF budget. 48.7 fF of it is to its own A and adds to
  Cs, and 19 fF is to its own follower's output, which follows B. The rest divides the held
  charge: 30 fF to avss, 19.5 fF from B to B and 10.5 fF to X. The held gain fell from 0.927
  on the schematic to 0.859 on the extraction (``core_gain`` at tt), against the row's 0.90.
  Extracting the halves alone, with the B metal cut into labelled pieces, placed the causes:

  - B to B: each metal5 strap ran along its row and crossed the top plates of three units
    of the other B.
  - B to avss: about 26 fF in the sampler (the 2 um trunks, the S2 drain line and the strap
    over a dummy unit).
  - B to X: M1's drain metal1 beside its gate poly, inside the device cell.

  The straps now run in the gaps between the unit rows and drop onto their own units, which
  cut B to B to 7.1 fF and raised B to avss to 34.2 fF (b_p). ``core_gain`` went to 0.875 at
  tt, 0.883 at ss_cold and 0.865 at ff_hot. This is the first attempt, and the row stays
  unmet.

  A second extraction of the drawn core, flattened in Magic with the metal5 of b_p cut into
  labelled pieces (scratch script, not kept), split B to avss as 10.7 fF on the outer lane
  above row 1, 5.1 fF on the middle lane, 7.1 fF on the trunk, 3.9 fF on the S2 drain line,
  4.5 fF from the rails up into the follower, and the rest on the unit plates. The lanes
  couple mostly to the dummy plates of the ring beside them.

  - Second attempt: own-A shields on metal4 under each B trunk (in two pieces, clear of the
    switches' metal4 tracks) and under each S2 drain line. B to avss fell only from 34.2 to
    32.7 fF, but B to its own A rose from 49.1 to 63.8 fF, which adds to the sampling
    capacitance. ``core_gain`` at tt went from 0.8734 to 0.8759.
  - Third attempt: M1's drain contacts carry mcon and metal1 only over the top quarter of
    each finger (the kit generator's drain via coverage at -25 %, and the drain columns cut to
    match), so the drain metal no longer runs beside the gate poly over the whole finger. B to
    X fell from 10.7 to 8.3 fF (7.8 fF with 10 % coverage, not kept). ``core_gain`` at tt went
    to 0.8779; ``signoff run signoff/fesk_core.toml`` on this layout gave 0.8779 at tt,
    0.8842 at ss_cold and 0.8695 at ff_hot, with DRC clean and LVS matched.

  Why the row stays out of reach of wiring alone: in the bench's held state at tt the
  follower's gain from B to its output is 0.965 and B reaches 0.910 of the input (the
  ``core_gain`` deck of the third attempt with B and X saved, scratch copy), so the row's 0.90
  needs B to reach 0.933. On the schematic B reaches about 0.961 (0.927 over the same
  follower gain), so M1, S2 and the units' own parasitics already take about 40 fF against
  about 1 pF; 0.933 allows about 30 fF of dividing wiring, where the drawn core still has
  about 60 fF (B to avss 32.7, to X 8.3, to the other B 7.1 and to the other A 2.1 both
  counted twice, to vcmi 3.5). What is
  left sits on lanes that must pass dummy plates and plates of the other B, and inside M1;
  no single change found here moves it by more than 1 %. Reaching 0.90 needs a larger
  sampling capacitance (about a third more for the same wiring) or a follower gain nearer
  1, and either one changes every row of the front end.
  The lower swing at B also lowers the distortion: on the first draw ``sfdr`` at ss_hot gave
  65.6 dBc nominal and 62.8 to 68.1 dBc over 8 mismatch samples, against 55.7 dBc on the
  schematic.
- **Clock lines slower than estimated.** Each drawn clock line inside the core carries about
  80 fF, where the schematic estimate was 30 fF, and the phi1 and phi1b edges take about
  200 ps. The bootstrap entries in the Sampler section give the consequences.
- **CPU time.** ``function`` at tt took 51 s of CPU for 0.44 us on the first extraction of the
  core (commit afda7c5) and 46 s on the schematic at 6ea8dee (idle machine, one run each). The
  CI runs of 42dccbf and 5ec4f48 took 8,802 and 8,077 s of bench CPU in all, against 11,496 s
  for the schematic at 408049d, mostly because mismatch samples of the offset bench now skip the static code runs and the
  wake-up and offset runs end earlier.
- **Bench CPU above 12,000 s on a slower machine.** The CI run of 9737b56, on an 8-core AMD
  EPYC machine, took 15,307 s of bench time (offset 8,714 s over 41 runs, sfdr 3,704 s over 13),
  where the same benches had taken 8,566 s at 25699c5 on the machine before. The circuits
  were not the cause: ``function`` at tt alone on the idle machine took 86 s of CPU at 25699c5
  and 82 s at 9737b56, against 46 to 51 s before. On a 2-core machine of this speed CI would
  pass its 120 minutes. Two changes that leave the figures as they were:

  - ngspice solves with KLU instead of its default sparse solver (``option klu`` in the
    configuration's ``.spiceinit`` lines): ``function`` at tt took 70 s with KLU against 77 s,
    with the same SINAD to the last printed digit, and ``offset`` at ss_cold sample 4 165 s
    against 181 s with the same figures. ngspice does not run ``.noise`` with KLU, and the
    first CI run with it (de63afd) failed at ``noise`` for that reason, so the noise bench
    selects the sparse solver for its analysis (209.25 uVrms at tt, as before).
  - The offset and wake-up benches write their output, and so cap ngspice's internal step, at
    200 ps instead of 50 ps. Their figures are held values late in hold, and the clock edges
    still force short steps where they occur. ``offset`` at ss_cold sample 4 gave 118 s
    against 181 s with the same trimmed offset (0.9730 mV) and code (33), and the untrimmed
    offset 0.3 uV apart; at tt the trim step was 0.7263 against 0.7264 mV, and ``wakeup``
    0.709 us both ways. The same change in ``sfdr`` (ss_hot) cut its time by 43 % but moved
    SFDR from 59.78 to 59.25 dBc and SINAD from 59.73 to 58.07 dB, and in ``settling`` (20 to
    50 ps, fs_cold) moved the figure from 1.317 to 1.345 mV, so those keep their steps.

  These timings are single runs in scratch copies of the CI run's decks, with other runs on
  the machine at the same time. The CI run of 3bf7427, with both changes, took 9,510 s of
  bench time and 1342 s of wall time, with every row's worst figure as at 9737b56 but for the last digit
  of ``trim_step`` (0.7263 against 0.7264 mV).

Calibration
-----------

- **Trimmed offset above 2 mV in one mismatch sample.** The first ``offset`` run at tt
  with 8 mismatch samples gave trimmed offsets of 0.59 to 2.52 mV. The parked offset
  agrees with the held one, so park itself is sound (R4). The comparator's offset was up
  to 11 mV, above its 7 mV budget, and its trip points with and without the swap were
  not symmetric (the two search results summed to -0.3 to -3.4 mV instead of 0), so the
  average did not cancel it. A larger offset also widens the codes' curvature residue.

- **Trim range at the cold and slow corners.** ``make review`` at 4e5995b swept all 64
  codes in normal hold (Review runs, trim transfer). The side that corrects a positive
  offset, V(32) - V(63), is 18.65 mV at tt and 15.89 mV at ss_cold, against the 16 mV that
  an untrimmed offset of 9 mV and a comparator offset of 7 mV would need, so one search
  would saturate at that budget's edge. The offsets measured on the circuit are well inside
  it (untrimmed at most 1.61 mV over 40 samples in CI, comparator 5.6 mV at 3 sigma). The
  step runs from 0.30 to 1.14 mV across codes and corners and never changes sign.
- **Park against normal hold.** With a +9.7 mV offset forced by current drawn from X of the
  follower that drives outp, calibration at tt chose code 46, the best code of the 64-code
  sweep in normal hold, and left 0.265 mV. The step measured in park and in hold differ by
  0.1 %, so re-referencing B through S2 after each trim update removes the park error that
  the first plan had (design review, R4).

Comparator and clock generator
------------------------------

- **Non-overlaps too long.** The first clock generator had about seven gate stages in each
  feedback path, and its non-overlaps were 370 to 510 ps at tt against a 400 ps limit.
  NOR gates now take phi1 and phi3 straight from the output pins, so each non-overlap is
  three stages (190 to 340 ps over the corners, scratch harness with estimated loads).
- **Latch loading the comparator.** A NAND latch on the StrongARM outputs loaded the two
  output nodes unequally, depending on the stored state, and gave several mV of offset
  toward one input. Each output node now drives its own small inverter into a NOR latch.
- **Swap gates not symmetric.** Regular-threshold transmission gates barely conduct at
  ss_cold with inputs at 1.2 V, so the tail kick recovered through a high, poorly matched
  resistance and the offset differed by up to 4 mV between the two swap states. The swap
  gates are now low-threshold PMOS pass gates (12/0.35 um).
- **Comparator offset.** The 8/0.5 um input pair gave 9.2 mV (3 sigma) at ss_cold, and the
  first ``offset`` run with it gave a trimmed offset of 2.52 mV in one of 8 samples at tt.
  A 20/0.5 um pair gives 5.6 mV, and the trimmed offset at tt became 0.02 to 0.27 mV over
  the same samples (``offset`` at tt).
- **Comparator noise.** The estimate was 0.33 mVrms. 42 fF on each integration node and a
  2 um tail bring it to 0.25 mVrms (a .noise estimate over the measured integration time).

Real-number model
-----------------

The model bench fits fesk_model from block runs on the extracted core at tt and compares its
SFDR with a transistor run of the same tone. The first cut of the bench is described here with
the figures of its own runs (``signoff sim signoff/fesk.toml model --corner tt``).

- **Follower transfer alone 8 dB optimistic.** A DC transfer of the follower at a fixed B,
  with the sampler taken as a linear divider, put the third harmonic at -76 dBc where the
  transistors give -67.8 dBc. The sampler has a cubic of its own (B's nonlinear
  capacitance), and the settling error at the instant grows with the step. The bench now
  holds 13 DC input levels and reads B and the output at the next stage's instant, and the
  model has a settling term that grows with the step squared. The model then gave
  68.22 dBc against the transistors' 67.78 dBc.
- **S1's resistance read inside the track-start transient.** Read 1.4 ns into track, the
  drop across S1 under the test current ran from -25 to +49 mV. It is read at 4.6 ns.
- **KLU on the DC sweeps.** KLU fell back to gmin stepping at almost every point of the
  follower and trim sweeps (36 s against 15 s). The static deck selects ngspice's sparse
  solver and steps the follower by 25 mV, with the same fit to four digits in 4 s.
- **Trim in a transient.** Stepping the code every period left successive periods 0.5 mV
  apart, so the trim curve comes from a DC sweep in hold.
- **Decks outside signoff.** Without signoff's ``.spiceinit`` (which sets
  ``ngbehavior=hsa``), the trim step with B driven was 0.616 mV instead of 0.726 mV. The
  gap recorded under "Trim step too large in the macro" may come from this and not from B
  floating. That comparison has not been run again both ways.
- **Planted fault.** A size slip drawn only in ``layout/fesk_core.tcl`` is refused by the
  LVS step inside ``signoff extract``, so no extraction is written and nothing is simulated.
  A slip in MPD (240 um) broke the follower loop and stopped the trim fit, which is a crash
  and not a catch. The planted fault is therefore a 1 um MREP in the VCMI replica, which
  drops VCMI by about 0.4 V and gives a model SINAD of 45.87 dB (transistor SFDR
  47.33 dBc against the model's 45.86 dBc).

Calibration logic
-----------------

- **Planted logic fault.** An average that drops its rounding failed only the 6 of the 24
  ``cal_bench`` cases in which code_a + code_b is odd. A keep rule that forgets the swap
  fails all 24, so that is the planted fault.
- **Icarus and $isunknown.** ``$isunknown`` of a concatenation gave wrong results inside an
  ``always`` block in Icarus 13, so the reset test checks each output on its own.
- **Setup at the slow corner.** With 2 ns allowed for the comparator after clk falls, the
  first flow run missed setup by 2.80 ns on the path from cmp through the keep rule and the
  averaging adder to trim. The platform's adder map built that adder from full-adder cells
  at 0.75 ns each, and ABC chose an or4b_4 that took 1.02 ns. The flow now clears the adder
  map and keeps four-high OR and NOR cells out. fesk_cal forms the average and the rail test
  for both outcomes of the last step before the comparator decides, so the decision only
  selects one. Yosys's ``equiv_induct`` proved the new RTL equal to the old.
- **Comparator timing.** In calibration runs on the extracted core at ss_cold and ss_hot,
  the comparator's strobe rose 340 ps after clk fell and its output last crossed half the
  supply 1.46 ns after the fall (scratch harness around the ``offset`` deck). The SDC allows
  2 ns, counted from the clk pin, because the strobe comes through the analog clock
  generator and not through the block's own tree. Counted from the tree's mean arrival, as
  the other ports are, the same budget missed setup by 0.35 ns. With both changes the
  ``cal_flow`` bench gives 0.274 ns of setup slack at the slow corner.

Follower window in hold
-----------------------

The ``window`` bench sweeps B_p and B_n together over -0.25 V to AVDD in the held state at
trim codes 0, 32 and 63, and reads Vds - Vdsat of I1, M1, I2, MSH and M2 on each side and of
the trim DAC's conducting units and cascodes. The range that the held signal needs comes from
a short transient of the macro with the input at +full scale and then at -full scale, read late
in each hold, widened by the 30 mV VCMI budget on each side. Its first runs, on the follower
as drawn at commit 561cde1 (``window`` at tt and ss_hot):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
   * - held B (V)
     - 0.3745 to 0.7885
     - 0.2614 to 0.6786
   * - needed B (V)
     - 0.3445 to 0.8185
     - 0.2314 to 0.7086
   * - window margin (mV)
     - -615.5
     - -703.6
   * - source margin (mV)
     - -43.0
     - -148.9
   * - trim DAC margin (mV)
     - -57.5
     - -72.7
   * - follower HD3 (dBc)
     - -67.9
     - -40.8
   * - HD2 of outp - outn (dBc)
     - -200 (floor)
     - -194.3
   * - VCMI minus the window's centre (mV)
     - -78.2
     - -321.9

- **MSH out of saturation in hold.** MSH is the least source at both corners, and on side p
  at code 0 it never reaches 50 mV of Vds - Vdsat anywhere in the sweep, so that window is
  empty. At ss_hot every window is empty, at tt only code 0 on side p. The cause is the one
  found in track (Fesk plan review, Review of the drawn core, H1): MSH's drain sits at
  X + Vgs(MD), close to avdd. Where the window opens at tt (code 32), it runs from 0.569 V,
  where MSH reaches 50 mV, to 0.899 V, where I1 loses it, so MSH and not M1 sets its bottom.
  The fix is the shift source's headroom (Fesk architecture, The modified super source
  follower): a lower Vgs(MD), or a shift generator that hangs below H.
- **Follower HD3 at ss_hot.** Code 32 gives -56.5 dBc on both sides, and code 0 on side p
  gives -40.8 dBc, where M1 falls below its Vdsat at the lowest held B (-56 mV at 0.25 V).
  This is the static window that limits SFDR at the hot corners, and it comes from the same
  shift source.
- **Trim DAC units in triode when steered.** Over the needed range at tt, every steered unit
  sits 26 to 57 mV below its Vdsat at code 63 and the cascode MCP keeps -26 to 24 mV, because
  all 63 units pass through their switches and MCP. At code 32 the 32-unit bit and the fixed
  cell of X_n sit 1 to 3 mV below their Vdsat, and both cascodes keep 41 to 93 mV. The fix is
  the DAC's own sizing (Fesk plan review, Review of the plan for the drawn macro, K3), not a
  higher X.

The rows ``window_margin`` (at least 50 mV) and ``source_margin`` (at least 100 mV) judge the
bench at every locked corner, and the DAC margin and HD3 are targets of the crossed sweep. VCMI's error is
taken against the window at code 32. Where that window is empty, its centre is the point of
the sweep with the largest margin, so the ss_hot figure says more about MSH than about VCMI.

Shift source headroom
---------------------

MSH fed the diode MD (0.42/3 um, strong inversion) from avdd, so its drain sat at
X + Vgs(MD), about 1.6 V. In track at code 32 (operating point of the extracted core with the
schematic leaves) MSH kept 72 mV of Vsd against a Vdsat of 200 mV at ss_hot and delivered
4.91 uA of its 10 uA, with X at 0.621 V. At fs_85_1v7_low it kept 90 mV against 199 mV,
5.93 uA, and X sat at 0.603 V. The shift fell with MSH's current and X climbed into the bottom
of M1's window.

The fix lowers H and keeps the ratio. MD is now 1/1 um, near threshold, and the legs divide
its Vgs by 0.53 (RSA 14 folds and RSH 16 folds of one 95 um leg, about 1.5 and 1.7 Mohm). M2 is
12/0.5 um, and a trim DAC unit that is off flows into its follower's output, so M2's current
does not move with the code. At commit 7af6937 (operating point in track at code 32, as
above), MSH keeps 489 mV of Vsd against 201 mV at ss_hot with 9.37 uA, and X sits at 0.366 V.
At fs_85_1v7_low the figures are 490 mV against 200 mV, 9.51 uA and 0.362 V. VCMI came down
35 mV (RV2 from 34 to 27.5 um), because the held window is narrowest at 85 C and 1.7 V and its
top, set by I1, had the least room there. The held core on the rerun of ``core_gain`` gives
0.879 at tt, 0.887 at ss_cold and 0.869 at ff_hot, as before, because B's wiring and not the
follower sets it (Drawn core).

Three attempts failed on the way, each run with ``signoff sim`` on the extracted core:

- **A 0.9 ratio with the old legs' resistance** (commit c473498). MSH kept its headroom, but
  ``settling`` at ff_hot went from 0.90 to 4.06 mV. The held output fell by 2 to 4 mV over
  the 50 ns hold. Scratch copies of that run folder, rerun with signoff's start-up file,
  traced the cause. With an ideal battery in place of the shift the tail stays (4.12 mV at
  ff_hot, 1.75 mV at tt, 0.3 mV at the cold corners), and it hardly moves with temperature
  (3.37 mV at -20 C on ff models), so it is not leakage. It does not come from the trim DAC
  (4.12 mV with the DAC's currents ideal) or from I2 (4.18 mV ideal). It grows with the
  loop's speed and shrinks with a larger CC. Our reading is that the old shift hid it,
  because MSH in triode let H, and with it the shift, sag as X rose.
- **Legs three times longer** (commit f46e92a). A slower shift offsets the tail, so ff_hot
  came to 1.08 mV, but the cold corners rose to 2.52 mV (ss_cold) and 2.54 mV (fs_cold).
  RZ, CC, CD and CSH each traded ss_cold and fs_cold against ff_hot in the same direction.
- **M2 at 6 um with the 0.9 ratio and the longer legs** (commit f46e92a). The ``window`` bench found I2 at 40 mV of
  Vds - Vdsat at ss_hot, on side p at code 63 (source margin 39.9 mV against 100 mV). The
  trim code moves M2's current from about 480 to 250 uA, which moved X by 0.2 V across the
  codes (0.46 V at code 0, 0.26 V at code 63). M1 at code 0 and I2 at code 63 then needed
  more room than the window had. M2 at 12 um halves that spread, and the lower ratio puts X
  back between the two limits.

With M2 at 12 um, a larger CD or CC helped ff_hot and hurt ss_hot. We chose the legs' total
resistance (about 1.8 Mohm, six times the old ratio's legs) and CD from scratch runs at the
five corners, then drew them. Figures at commit 6d53f4f, an intermediate state with the
old trim DAC and a 0.57 ratio (``signoff sim``, one run each):

.. list-table::
   :header-rows: 1

   * - corner
     - ``settling`` (mV)
     - ``window`` margin (mV)
     - source margin (mV)
     - follower HD3 (dBc)
   * - tt
     - 0.35
     - 123.0
     - 125.8
     - -73.2
   * - ss_cold
     - 0.78
     - 140.8
     - 147.5
     - -69.0
   * - fs_cold
     - 1.24
     - 139.7
     - 156.9
     - -67.0
   * - ss_hot
     - 1.24
     - 57.5
     - 113.7
     - -59.0
   * - ff_hot
     - 0.93
     - 104.4
     - 107.2
     - -75.6

``stability`` gives 90.1 degrees at ss_cold and 101.1 at ff_hot, and ``noise`` at tt gives
216.7 uVrms, up from 205.3 uVrms, because the larger M2 widens the loop's noise band.

That state still failed once the trim DAC delivered its full current. The reworked DAC (Follower,
trim DAC and bias) keeps its units out of triode, so at code 63 all 63 units reach X_p, M2 lost
another 30 uA and X fell further. I2 of side p kept 94.1 mV at ff_hot at code 63 (``window``
at ff_hot, after the merge). The code itself was the cause, because every unit steered to X_p
was taken from M2. A unit that is off now dumps into its own follower's output (outn for the
DAC of side p) instead of avdd, and side n carries a fixed 31-unit complement into outp beside
its 32 units into X_n. Both M2s then carry I1 - I2 - 63 units at every code, and X no longer
moves with the code. The window bench then gave 99.8 mV of window margin at ss_hot (57.5 mV
before), and the shift ratio went from 0.57 to 0.53 to use that room for I2.

With M2's current now about 250 uA at every code, ``settling`` failed again at ss_hot
(2.41 mV) and ff_hot (2.97 mV). A larger CC helped the hot corners and hurt the cold ones, and
a smaller RZ moved the balance back toward the cold corners. CC went from 40 to 46 um square
with RZ at 6.5 um, the legs grew by a third, and CD went to 13.5 um square, again chosen from
scratch runs at the five corners and then drawn. The held step then settled within 1.65 mV at
ss_cold and ss_hot, the two corners with the least margin (``settling`` at 892e2b1).

- **Trim step above 0.80 mV.** The first full run with the dumps (``make test`` in a fresh
  clone at b9d7670) gave a trim step of 0.875 mV at tt against 0.70 to 0.80 mV. Our reading is that with M2's
  current fixed, the loop no longer takes back part of each unit's step, as it did while M2
  gave up the unit's current. The unit current came down from 3.5 to 3.1 uA (MPC from 16
  to 13.2 um), which gave 0.7626 mV (``offset`` at tt). M2 then carried about 25 uA more, and
  ``settling`` at ss_cold rose to 1.82 mV. Shift legs of 95 um instead of 85 um brought it back.

Figures of the final core are in the README and the datasheet, from the CI run that they name.

``make crossed`` at 7af6937 gave SFDR of at least 61.44 dBc (fs_85_1v7_low, 54.68 dBc at
b8ed426), eight mismatch samples there of 60.91 to 62.34 dBc (53.80 to 55.04 dBc for four
samples before), and settling above 1.75 mV at 6 crossings instead of 14. The misses left are
mostly the hot crossings at low resistance, and they stay in
the pending list.

Hold common mode
----------------

- **B's common mode in hold lower than estimated.** With a full-scale input, B's common mode
  late in hold sits 60 to 95 mV below VCMI (``make review`` at 4e5995b, tt, ss_cold,
  fs_cold and ff_hot), where the plan estimated 20 to 45 mV from S1's injection and
  feedthrough alone. VCMI comes from a replica of M1 and is set for the held level, so the
  window still holds: SFDR at ss_cold is 68.2 dBc with VCMI forced 30 mV high and 66.7 dBc
  with it 30 mV low, against 68.07 dBc at its own level in the CI run of 6afc68c. The lowest B
  there is 0.11 V at ss_cold.

Benches
-------

- **Held-state netlist in one place.** The stability bench built the held core (DC-only paths
  for A and B, both loops probed) and the noise bench imported its functions. The held core,
  the subcircuit reading and the macro copy now live in ``benches/deck.py``, where the window
  bench uses them too. ``stability`` at tt printed the same 16 margins and the same
  99.94 degrees, and ``noise`` at tt the same held-state and poly resistor totals, before and
  after the move (commit 561cde1 against 483c243), and the held core written by the stability
  bench is the same file.
- **Sampled noise from a fixed 1 pF.** The noise bench added the kT/C of a fixed 1 pF on each
  side, straight to the output. It now adds the noise charge kT C_B that each B keeps when S2
  opens, referred to the input through Cs and to the output through the held gain, which
  comes to the follower's gain times sqrt(kT / C_B) on each side. Cs is the capacitance
  between A and B of each side in the simulated netlist: the MIM devices, as the simulator
  reports them at the corner, and any extracted wiring between the same two nets. The bench's
  own AC run in hold gives C_B (a test current into B_p and out of B_n at 1 MHz) and the
  follower's gain, and alpha is Cs / C_B. At tt (``noise``, commit 561cde1 against 483c243):

  .. list-table::
     :header-rows: 1

     * - figure
       - before
       - now
     * - Cs a side
       - 1 pF (fixed)
       - 1.0637 and 1.0641 pF (0.9999 pF of MIM)
     * - C_B a side
       - not used
       - 1.1649 pF
     * - held gain
       - 1 (not applied)
       - 0.8827 (alpha 0.9133, follower 0.9665)
     * - sampled noise at the output
       - 91.0 uVrms
       - 81.5 uVrms
     * - held-state .noise
       - 188.4 uVrms
       - 188.4 uVrms
     * - ``noise.out_uvrms``
       - 209.25 uVrms
       - 205.29 uVrms

  The held gain is close to that of the ``core_gain`` row at tt (0.878). The held gain times
  the kT/C of Cs alone would give 77.9 uVrms. The parasitic on B holds part of the sampled
  charge without passing on the signal, which adds the remaining 4.6 %.
- **DC sweeps in the HSPICE compatibility mode.** signoff's ``.spiceinit`` sets
  ``ngbehavior=hsa``, and in that mode ngspice runs a full operating point at every point of a
  DC sweep. A sweep of the whole macro took about 34 Newton iterations a point, and the window
  bench's three sweeps of 411 points took 57 s of analysis time (tt). The bench therefore ramps
  B in a transient at 5 mV per 0.5 us, where each time step starts from the last. The ramp took
  about 1 s a code and matched the DC sweep within 0.11 mV in every saved voltage between 0.2
  and 1.0 V (scratch copy of the ``window`` run folder at tt). Without the compatibility mode
  the DC sweep needed 2.7 iterations a point, but the DAC units' currents then differ by 19 %,
  so the bench keeps the configuration's mode.
- **Silent skips in result files.** The stability bench skipped result lines that did not
  hold eight values, so a cut-off file could still give a margin, and the stress bench let
  a garbled waveform file fail without naming it. Both now fail with the file and line.
  The tests in ``tests/test_benches.py`` found both.
- **Noise deck out of step.** The first noise deck copied the instances and wire loads of
  fesk_core and fesk_analog to give the held nodes a DC path, so any change to those netlists
  had to be made twice. The noise bench now writes its held-state copy from the netlists
  themselves, as the stability bench does, and gives the same 230.4 uVrms at tt.
- **Bench times.** ngspice's ``rusage`` prints on stderr, which signoff does not keep in a
  deck's log, and its ``shell`` and backquote commands cannot name ngspice's own process.
  The time of each run is therefore taken from its folder's file times, and signoff runs one
  single-threaded ngspice a core, so that wall time stands for CPU time.
- **Crossed corners.** ``sweeps/crossed.toml`` holds the 32 crossings of the four skewed
  MOS corners with both temperatures, both supply ends and both resistor and capacitor
  corners, with the function, sfdr, settling, stress and stability benches. It has no
  rows, so it gates nothing, and each run needs its own ``--out`` folder when several run
  at once.
- **Schematics.** The leaf schematics were first laid out by scratch scripts outside the
  repository, because every pin is joined by a label at its exact coordinate. They are
  edited as schematics from here on, and no generator is part of the project.
