# Fesk

Fesk is a differential track-and-hold front end in SKY130 at 1.8 V and 100 MS/s. It sits ahead of
the 8-bit ADC in the receive lane of an optical-link chip. Each side has a bootstrapped NMOS
sampling switch, a 1 pF MIM sampling capacitor with bottom-plate sampling, and a modified super
source follower that drives the 1 pF input of the next stage. A 6-bit current DAC trims the output
offset, and a StrongARM comparator with a small state machine finds the trim code at every wake-up.

```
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
```

In track (clk high) S1 and S2 are closed and Cs holds the input against VCMI. When clk falls, S2
opens first and S1 follows 100 to 400 ps later, so S1's charge reaches B only as common mode. In
hold S3 shorts the two bottom plates, and B_p - B_n carries the sample with an inverted sign, which
the crossed follower outputs restore. The next stage samples outp - outn late in hold.

The follower's level shift is the Vgs of an NMOS diode divided by two matched poly resistors, so
it follows the NMOS threshold and not the resistor corner. The diode runs near threshold, so the
current source that feeds it keeps its headroom at 1.7 V, and an RC branch at X damps the held
step before the next stage samples it. A trim DAC unit that is off flows into its follower's
output rather than avdd, so the follower's own operating point does not move with the code.

## Results

The switches, sampling capacitors, plate switches and followers are drawn as one layout
(fesk_core, 260.8 x 253.0 um, 65,971 um2), and every transistor row simulates its extraction
(capacitance only, fingers joined into nf devices). The bias, clock generator, trim DAC and
comparator are still schematics. Every figure below comes from `make test` at commit af4f925
in a fresh clone (2026-12-20). The worst value over the row's corners and mismatch samples is
given with the place where it occurred. signoff labels every row of `signoff/fesk.toml` "on the
schematic", because the blocks outside the core are schematics. The datasheet
(`doc/datasheet.rst`) gives every row at every corner and crossing.

| row | limit | worst | where | source |
| --- | --- | --- | --- | --- |
| function_tt (SINAD, 9.375 MHz, -1 dBFS) | >= 50 dB | 67.76 dB | tt | extracted core |
| function (SINAD, every corner) | >= 50 dB | 57.82 dB | ss_hot | extracted core |
| sfdr (47.66 MHz, -1 dBFS) | >= 54 dBc | 59.78 dBc | ss_hot | extracted core |
| sfdr_mismatch (8 samples) | >= 54 dBc | 58.29 dBc | ss_hot, sample 3 | extracted core |
| sfdr_stretch | >= 60 dBc at tt | 67.78 dBc | tt | extracted core |
| settling (4.5 ns into hold) | <= 1.75 mV | 1.32 mV | fs_cold | extracted core |
| offset_trimmed (8 samples a corner) | <= 2 mV | 0.97 mV | ss_cold, sample 4 | extracted core with the logic |
| offset_untrimmed (reported) | <= 9 mV budget | 1.61 mV | ss_cold, sample 4 | extracted core |
| trim_step | 0.70 to 0.80 mV | 0.726 mV | tt | extracted core |
| wakeup | <= 1.0 us | 0.709 us | every corner | extracted core with the logic |
| power | <= 9 mW | 4.15 mW | tt | extracted core |
| pd_current | <= 10 uA | 6.88 uA | ff_hot | extracted core |
| noise (estimate: .noise plus kT/C) | <= 250 uVrms | 209.3 uVrms | tt | extracted core |
| stability (held state) | >= 45 deg | 92.3 deg | ff_hot | extracted core |
| stability_held_common_mode | >= 45 deg | 92.3 deg | ff_hot | extracted core |
| stress | <= 1.95 V | 1.940 V | ff_hot | extracted core |
| model_sfdr (model 68.22 dBc, transistors 67.78 dBc) | <= 3 dB | 0.44 dB | tt | model fitted on the extracted core |
| model_sinad (Ns = 1024, Np = 487) | >= 50 dB | 66.32 dB | tt | model fitted on the extracted core |
| cal_bench (24 cases) | 0 failures | 0 | | fesk_cal and the model in Icarus |
| cal_reset | 0 unknown outputs | 0 | | fesk_cal in Icarus |
| cal_setup_slack | >= 0 ns | 0.274 ns | slow Liberty corner | routed fesk_cal |
| cal_hold_slack | >= 0 ns | 0.234 ns | fast Liberty corner | routed fesk_cal |
| cal_route | 0 violations | 0 | | routed fesk_cal |
| core_gain (`signoff/fesk_core.toml`) | 0.90 to 1.0 | 0.870, missed | ff_hot | extracted core alone |
| DRC (KLayout deck and Magic's full rules), LVS | 0 errors, match | 0, match | fesk_core | layout |

`signoff run signoff/fesk.toml` ended SIGNOFF PASS, with its three planted faults caught:
bias_divider_gate by pd_current, keep_unswapped (search B forgets the swap) by cal_bench with
100 failures, and vcmi_replica (a narrow device in the VCMI replica) by model_sinad at 45.87 dB.
`signoff run signoff/fesk_core.toml` ended SIGNOFF OPEN, because core_gain stays below 0.90
after three attempts (design notes, Drawn core), with its planted fault b_via caught by LVS.
Every item that is not met stands in `signoff/pending` with its best figure.

`make crossed` at commit b8ed426 ran the blocks' benches at the 32 crossed corners
(`doc/crossed_corners.rst`). The core's GDS is the same at af4f925 (KLayout XOR), and the
schematics have not changed since. SFDR is at least 54.68 dBc and SINAD at least 54.03 dB (both
at fs_85_1v7_low), and the trimmed offset meets 2 mV at every crossing. Settling misses at 14
crossings, and one of four fixed-seed mismatch samples at fs_85_1v7_low gives 53.80 dBc against
54 dBc. `make review` at commit 4e5995b ran the design review's remaining runs
(`doc/review_runs.rst`): the trim transfer at every corner, calibration against a forced
+9.7 mV offset (code 46, the best of the 64-code sweep, and the step in park within 0.1 % of
the step in hold), B's common mode in hold, and SFDR at ss_cold with VCMI moved 30 mV each way
(68.2 and 66.7 dBc).

`make test` took 1687 s of wall time on 8 cores, and its benches took 10,056 s in all,
planted faults included (offset 4,785 s over 41 runs, sfdr 2,533 s over 13, wakeup 704 s,
stress 413 s, cal_flow 403 s, function 351 s, model 266 s and the model's fault 261 s). Each
bench's time is the wall time of its runs, 8 at a time. Alone on the idle machine,
`signoff sim signoff/fesk.toml function --corner tt` took 82 s of CPU for 0.44 us at 9737b56,
before KLU. `make test` prints the time of every bench.

## Use

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45
with XSPICE and d_cosim, xschem, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout, the sky130A PDK under
`$PDK_ROOT`, and Python 3 with numpy and pytest (matplotlib for the datasheet's plots). `signoff` judges the benches against the specification. The last line it prints
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
is on the list in `signoff/pending`.

```
make layout     # draw the core in Magic and extract it, fingers joined into nf devices
make typical    # build, then every bench at the typical corner, printing its figures
make test       # build, then the tests: pytest and signoff on both configurations
make flow       # the calibration logic through the stock OpenROAD flow, into build/flow
make crossed    # outside CI: every bench that a block needs at the 32 crossed corners
make review     # outside CI: the runs that answer the design review
```

`.ci/run` installs what it needs and runs `make test` in a fresh clone. `make test` also prints
the time that each bench took. `make crossed` writes its table to `doc/crossed_corners.rst`,
failures included, and fails when a crossing misses a limit. `make review` writes
`doc/review_runs.rst` in the same way. The datasheet (`doc/datasheet.rst`) takes its tables
from `doc/datasheet_tables.py` and its plots from `doc/plots.py`, both run on the folders of a
signoff run and of `make review`.

## Ports

| port | direction | function |
| --- | --- | --- |
| avdd, avss | supply | analog supply, 1.7 to 1.9 V |
| dvdd, dvss | supply | logic supply, same range |
| inp, inn | in | 0.9 Vpp differential full scale around 0.9 V, from a 100 ohm differential source |
| outp, outn | out | held output, 1 pF load each |
| clk | in | 100 MHz sample clock, track while high |
| pd | in | power-down, active high, asynchronous |
| ibias | in | 10 uA sunk by the bench, gated in power-down |
| ready, sat | out | calibration done, and a search ended at code 0 or 63 |

## Files

| folder | content |
| --- | --- |
| `xschem/` | leaf cells: fesk_bootstrap, fesk_samplecap, fesk_plate_switch, fesk_ssf, fesk_trimdac, fesk_strongarm, fesk_clockgen, fesk_bias |
| `spice/` | fesk_core, and fesk_analog with the estimated loads of the wires outside the core |
| `layout/` | the core's layout script, the extraction configuration and the finger merge |
| `rtl/` | fesk_cal and its d_cosim wrapper, and the real-number model fesk_model |
| `flow/` | the calibration logic's OpenROAD flow: configuration, SDC and the bench that times it |
| `benches/` | one ngspice deck or command bench for each row, and the logic testbenches |
| `fesk/` | measurement code (spectrum, waveform sampling), installed with `pip install .` |
| `signoff/` | the sign-off configurations (the whole front end, and the drawn core), the locked limits and the pending list |
| `sweeps/` | the crossed-corner sweep, the review runs and their table writers |
| `tests/` | pytest tests, and in `tests/cases/` the patches of the planted faults |
| `doc/` | datasheet with its plots, design review, design notes, and the crossed-corner and review tables |
