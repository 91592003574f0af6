Fesk track-and-hold
===================

Fesk is a differential track-and-hold front end for the 8-bit ADC in the receive lane of an
optical-link chip. It samples at 100 MS/s from a 1.8 V supply in SKY130 and drives the ADC's
1 pF input on each side. Each side has a bootstrapped NMOS switch, a 1 pF MIM sampling
capacitor with bottom-plate sampling, and a modified super source follower. A 6-bit current
DAC trims the output offset, and a StrongARM comparator with a small state machine (fesk_cal)
finds the trim code at every wake-up.

.. code-block:: text

                 clk   pd   ibias (10 uA)
                  |    |     |
        +---------v----v-----v-------------------------------------------+
  inp --+- S1p (boosted) --A_p--||Cs_p--B_p--> follower p --+  crossed   |
        |                   |              | S2p             \          +--> outp (1 pF)
        |             S3 (hold short)      +--- VCMI          x         |
        |                   |              | S2n             /          +--> outn (1 pF)
  inn --+- S1n (boosted) --A_n--||Cs_n--B_n--> follower n --+            |
        |  clock generator   bias and VCMI   trim DAC -> X_p   StrongARM |
        +--------------------------------------^-----------------^------+
                                                |   fesk_cal      | cmp
                                                +-- trim[5:0], park, swap, cmp_en, s2_reset

Operation
---------

While clk is high, S1 and S2 are closed and each Cs holds its input against VCMI. When clk
falls, S2 opens first and S1 follows 100 to 400 ps later, so S1's charge reaches B only as
common mode. In hold, S3 shorts the two bottom plates and B_p - B_n carries the sample with an
inverted sign. The followers are crossed at the outputs, so outp - outn has the input's sign.
The ADC should sample outp - outn 4.5 ns into hold. The output returns to its track level in
every track phase.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - avdd, avss
     - supply
     - analog supply, 1.7 to 1.9 V
   * - dvdd, dvss
     - supply
     - logic supply, same range
   * - inp, inn
     - in
     - 0.9 Vpp differential full scale around 0.9 V, from a 100 ohm differential source
   * - outp, outn
     - out
     - held output, for 1 pF on each pin
   * - clk
     - in
     - 100 MHz sample clock with 100 ps edges, track while high
   * - pd
     - in
     - power-down, active high and asynchronous. It gates ibias, clamps every bias gate and
       stops the clock at its first gate, and it resets fesk_cal. fesk_cal has no other
       reset, so pd must be high while the supplies come up
   * - ibias
     - in
     - 10 uA sunk from the chip's bias, gated in power-down
   * - ready
     - out
     - calibration done and the first track and hold with the final code made
   * - sat
     - out
     - a search ended at code 0 or 63, so the offset may be left partly uncorrected

Wake-up
-------

Releasing pd starts fesk_cal. It counts N_WAIT cycles for the bias and VCMI to settle, then
parks the track-and-hold (S1 stays open and S3 closed, so the input is shut out) and runs two
successive-approximation searches of the trim code. Each trial code is followed by a cycle with
S2 closed, which re-references B, and a cycle with S2 open before the comparator fires as clk
falls. The second search swaps the comparator's inputs and inverts its decisions. The final
code is (code_a + code_b + 1) / 2, which cancels the comparator's offset. After power-up, the
front end is used only after a pd release, which starts the calibration. Counted in cycles of
clk from the first rising edge after pd falls:

.. list-table::
   :header-rows: 1

   * - step
     - cycles
     - time at 100 MHz
   * - bias and VCMI settling (N_WAIT)
     - 32
     - 320 ns
   * - search A, 6 bits of 3 cycles
     - 18
     - 180 ns
   * - search B, inputs swapped
     - 18
     - 180 ns
   * - final code, one track and hold (N_SETTLE)
     - 2
     - 20 ns
   * - ready
     - 70
     - 700 ns

The wake-up row measures power-down release to the first held output within 1 LSB (3.5 mV)
of its settled value on the transistors with the logic, and gives 0.709 us at every locked
corner. The wake-up plot shows one such run at tt.

.. figure:: figures/wakeup.png

   Held output and ready after power-down release at tt, 0.2 V differential input. Generated
   by ``doc/plots.py`` from the ``wakeup`` run at tt of ``.ci/run`` at commit 7af6937 in a fresh clone.

Trim
----

A higher code adds current to M1 of the side that drives outn, which raises outn, so a higher
code lowers outp - outn. A unit that is off flows into its own follower's output, so the code
moves M1's current and leaves M2's alone. Because the magnitude of M1's Vgs grows as the square
root of its current, the range is lopsided and the step shrinks with the code. The table gives
the 64-code sweep in normal track and hold with zero input at each locked corner (``code_sweep``
of ``make review`` at 233fc50, whose circuit is that of 7af6937).

.. list-table::
   :header-rows: 1

   * - corner
     - V(0) - V(32)
     - V(32) - V(63)
     - mean step
     - smallest step
     - largest step
   * - tt
     - 25.64 mV
     - 22.41 mV
     - 0.763 mV
     - 0.693 mV
     - 0.848 mV
   * - ss_cold
     - 22.08 mV
     - 19.32 mV
     - 0.657 mV
     - 0.597 mV
     - 0.730 mV
   * - fs_cold
     - 24.51 mV
     - 21.42 mV
     - 0.729 mV
     - 0.661 mV
     - 0.810 mV
   * - ss_hot
     - 27.66 mV
     - 24.25 mV
     - 0.824 mV
     - 0.750 mV
     - 0.913 mV
   * - ff_hot
     - 29.74 mV
     - 26.01 mV
     - 0.885 mV
     - 0.804 mV
     - 0.984 mV

The smaller side, V(32) - V(63), sets how much positive offset can be corrected. At ss_cold it
is 19.32 mV, against the 16 mV that the budget of 9 mV untrimmed offset and 7 mV comparator
offset (3 sigma each) would need. The step runs from 0.657 mV at ss_cold to 0.885 mV at
ff_hot, and the specification sets it at tt only.

.. figure:: figures/trim_transfer.png

   Held outp - outn against the trim code at the five locked corners. Generated by
   ``doc/plots.py`` from the ``code_sweep`` runs of ``make review`` at 233fc50.

Performance
-----------

Every transistor figure below simulates the extraction of the drawn core (capacitance only)
with the bias, clock generator, trim DAC and comparator as schematics, and with fesk_cal
through d_cosim where the row includes calibration. The source column says how each figure was
made. The corners are tt (1.8 V, 27 C), ss_cold and fs_cold (1.7 V, -20 C), ss_hot (1.7 V,
85 C) and ff_hot (1.9 V, 85 C, low resistance and capacitance). A row judged at fewer corners
is blank at the others, and a row with mismatch samples gives the worst sample. The limits are
the specification's.

.. include:: datasheet_figures.rst

The output noise is an estimate: ngspice's .noise of the follower and hold switches in the held
state, added to the kT/C sampled on B. That term takes Cs from the simulated netlist (1.064 pF
at tt, the MIM and the wiring between A and B) and reaches the output through the held gain
measured in the same run (0.884 at tt), which gives 81.6 uVrms of the 219.5 uVrms at tt.

The figures at the 32 crossed corners (every skewed MOS corner at both temperature ends and
both supply ends, against low and high resistors and capacitors) follow. They come from
``make crossed`` at 7af6937, the circuit of the rows above.

.. include:: crossed_corners.rst
   :start-line: 3

.. figure:: figures/spectrum.png

   Spectrum of 128 held samples at ss_hot, the locked corner with the least SFDR, 47.66 MHz
   at -1 dBFS. Generated by ``doc/plots.py`` from the ``sfdr`` run of ``.ci/run`` at commit 7af6937 in a fresh clone.

.. figure:: figures/settling.png

   Error of the held output against the end of a 50 ns hold, for full-scale steps of both
   signs at tt. Generated by ``doc/plots.py`` from the ``settling`` run of ``.ci/run`` at commit 7af6937 in a fresh clone.

Model
-----

fesk_model is a real-number SystemVerilog model of the front end for system simulation. Per
held sample it applies the held gain with a cubic term, the tracking lag of S1 and the source
resistance against Cs, the settling error at the instant, the offset as a function of the trim
code, and kT/C noise from a seeded generator. Its comparator has an offset and the input swap,
so fesk_cal can run against it. The ``model`` bench fits every parameter from block runs on
the extracted core at tt (held DC levels, S1's resistance, the follower's DC transfer in hold,
the trim curve and Cs) and never from a run with the test tone. The figures below are from its
run in ``.ci/run`` at commit 7af6937 in a fresh clone.

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - transistors
   * - SFDR, 47.66 MHz, -1 dBFS, Ns = 128, Np = 61, tt
     - 72.63 dBc
     - 74.81 dBc
   * - SINAD, Ns = 1024, Np = 487, with kT/C noise
     - 68.49 dB
     -
   * - ENOB of the same record
     - 11.43
     -

Calibration logic
-----------------

fesk_cal is synthesisable SystemVerilog. It goes through the stock OpenROAD flow on
sky130_fd_sc_hd at 100 MHz with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners and a 5 % derate, timed one corner at a time after routing in
``.ci/run`` at commit 7af6937 in a fresh clone. The comparator's input is allowed 7 ns after clk rises
(2 ns after the fall that strobes it), and every output must settle 6 ns after the rise.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - worst setup slack, slow corner
     - 0.274 ns
   * - worst hold slack, fast corner
     - 0.234 ns
   * - violations after detailed routing
     - 0
   * - standard cells (without taps and fill)
     - 303 (2,778 um2)
   * - die
     - 82.24 x 82.24 um, 46.9 % of the core filled

Area
----

.. list-table::
   :header-rows: 1

   * - part
     - area
     - source
   * - fesk_core (switches, sampling capacitors, plate switches, followers)
     - 260.8 x 300.7 um, 78,429 um2
     - drawn layout
   * - bias with VCMI decoupling, clock generator, trim DAC, comparator
     - about 8,000 um2
     - estimate: 262 um2 of MOS gate area at 15 times and 1,505 um2 of MIM at 1.3 times,
       with routing
   * - fesk_cal
     - 6,763 um2
     - routed die of the flow above
   * - total
     - about 93,000 um2
     - estimate

.. figure:: figures/layout.png

   The drawn core. Generated by ``doc/plots.py`` from the GDS built by ``.ci/run`` at commit 7af6937 in a fresh clone.

Open items
----------

The rows and targets below are not met. Each stands in the project's pending list with its best
figure.

- The core alone holds 0.879 of the input at tt and 0.869 at ff_hot against the 0.90 of its
  own row. About 60 fF of wiring on each B divides the held charge, and three layout attempts
  did not bring it below the 30 fF that 0.90 allows. The full-front-end rows are met with it.
- At 6 of the 32 crossed corners the held output is more than 1.75 mV from its final value
  4.5 ns into hold, 3.55 mV at worst (fs_85_1v7_low).
- The follower's HD3 over the held range is -62.7 dBc at fs_85_1v7_high and -64.9 dBc at
  ss_85_1v7_high against the -66 dBc target, and the largest forward bias is 0.204 V at
  sf_m20_1v7_low against 0.2 V. Both are crossings.
- Stress sits 32 to 52 mV above AVDD against the 20 mV target, and the power-down current is
  9.57 uA at fs_85_1v9_low against the 5 uA target. Both meet their limits.
- The bench time that ``make test`` printed in the CI run at 7af6937 is 13,194 s against the
  12,000 s budget, measured while other simulations shared the machine.
