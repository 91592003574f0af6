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
(fesk_core, 260.8 x 300.7 um, 78,429 um2), and every transistor row simulates its extraction
(capacitance only, fingers joined into nf devices). The bias, clock generator, trim DAC and
comparator are still schematics. Every figure below comes from `.ci/run` at commit 7af6937 in a
fresh clone with an empty HOME (2026-12-21). The worst value over the row's corners and mismatch
samples is given with the place where it occurred. signoff labels every row of
`signoff/fesk.toml` "on the schematic", because the blocks outside the core are schematics. The
datasheet (`doc/datasheet.rst`) gives every row at every corner and crossing.

| row | limit | worst | where | source |
| --- | --- | --- | --- | --- |
| function_tt (SINAD, 9.375 MHz, -1 dBFS) | >= 50 dB | 73.35 dB | tt | extracted core |
| function (SINAD, every corner) | >= 50 dB | 64.71 dB | ss_hot | extracted core |
| sfdr (47.66 MHz, -1 dBFS) | >= 54 dBc | 68.59 dBc | ss_hot | extracted core |
| sfdr_mismatch (8 samples) | >= 54 dBc | 64.21 dBc | ss_hot, sample 8 | extracted core |
| sfdr_stretch | >= 60 dBc at tt | 74.81 dBc | tt | extracted core |
| settling (4.5 ns into hold) | <= 1.75 mV | 1.713 mV | ss_cold | extracted core |
| offset_trimmed (8 samples a corner) | <= 2 mV | 0.6388 mV | ff_hot, sample 4 | extracted core with the logic |
| offset_untrimmed (reported) | <= 9 mV budget | 1.645 mV | ss_cold, sample 4 | extracted core |
| trim_step | 0.70 to 0.80 mV | 0.7625 mV | tt | extracted core |
| wakeup | <= 1.0 us | 0.709 us | every corner | extracted core with the logic |
| power | <= 9 mW | 4.009 mW | tt | extracted core |
| pd_current | <= 10 uA | 6.897 uA | ff_hot | extracted core |
| noise (estimate: .noise plus kT/C through the held gain) | <= 250 uVrms | 219.5 uVrms | tt | extracted core |
| stability (held state) | >= 45 deg | 94.2 deg | ff_hot | extracted core |
| stability_held_common_mode | >= 45 deg | 94.2 deg | ff_hot | extracted core |
| stress | <= 1.95 V | 1.938 V | ff_hot | extracted core |
| forward_bias (largest junction forward bias) | <= 0.2 V | 0.1696 V | ss_cold | extracted core |
| window_margin (follower's DC window in hold) | >= 50 mV | 110.6 mV | ss_hot | extracted core |
| source_margin (I1, I2, MSH) | >= 100 mV | 137.7 mV | ff_hot | extracted core |
| model_sfdr (model 72.63 dBc, transistors 74.81 dBc) | <= 3 dB | 2.182 dB | tt | model fitted on the extracted core |
| model_sinad (Ns = 1024, Np = 487) | >= 50 dB | 68.49 dB | tt | model fitted on the extracted core |
| cal_bench (24 cases) | 0 failures | 0 |  | fesk_cal and the model in Icarus |
| cal_reset | 0 unknown outputs | 0 |  | fesk_cal in Icarus |
| cal_setup_slack | >= 0 ns | 0.2744 ns | slow Liberty corner | routed fesk_cal |
| cal_hold_slack | >= 0 ns | 0.2338 ns | fast Liberty corner | routed fesk_cal |
| cal_route | 0 violations | 0 |  | routed fesk_cal |
| core_gain (`signoff/fesk_core.toml`) | 0.90 to 1.0 | 0.869, missed | ff_hot | extracted core alone |
| DRC (KLayout deck and Magic's full rules), LVS | 0 errors, match | 0, match | fesk_core | layout |

`signoff run signoff/fesk.toml` ended SIGNOFF PASS, with its three planted faults caught:
bias_divider_gate by pd_current at 61.16 uA, keep_unswapped (search B forgets the swap) by
cal_bench with 100 failures, and vcmi_replica (a narrow device in the VCMI replica) by
model_sinad at 47.01 dB. `signoff run signoff/fesk_core.toml` ended SIGNOFF OPEN, because
core_gain stays below 0.90 (0.879 at tt, 0.887 at ss_cold, 0.869 at ff_hot) after three
attempts (design notes, Drawn core), with its planted fault b_via caught by LVS. Every item
that is not met stands in `signoff/pending` with its best figure.

`make crossed` at commit 7af6937 ran the blocks' benches at the 32 crossed corners
(`doc/crossed_corners.rst`). SFDR is at least 61.44 dBc and SINAD at least 60.31 dB (both at
fs_85_1v7_low), so the 56 dBc target of the crossings holds everywhere, and eight fixed-seed
mismatch samples there give 60.91 to 62.34 dBc. The window margin is at least 61.9 mV, the
source margin 109.3 mV and the trim DAC's margin 210.4 mV. Settling misses 1.75 mV at 6
crossings (3.55 mV at worst, fs_85_1v7_low), the follower's HD3 misses -66 dBc at 2, the
forward bias reaches 0.204 V at sf_m20_1v7_low, and stress sits 32 to 52 mV above AVDD against
the 20 mV target, with its 1.95 V limit met (1.9402 V at worst). Noise at ff_85_1v9_low is
248.2 uVrms. `make review` at commit 4e5995b ran the design review's remaining runs on the
earlier follower (`doc/review_runs.rst`). Of those, only the 64-code trim sweep was rerun on
this circuit (at 233fc50, for the datasheet).

`.ci/run` took 2131 s of wall time on 8 cores, and `make test` printed 13,193.5 s of bench
time in all, planted faults included (offset 5,573 s over 41 runs, sfdr 3,654 s over 13,
wakeup 932 s, stress 676 s, function 565 s, cal_flow 478 s, model 420 s and the model's fault
274 s). Each bench's time is the wall time of its runs. That run shared the machine with
`make crossed` and a `make review` sweep at lower priority, so the wall times overstate the
CPU time. The same figure without that load was not measured, and it stays in
`signoff/pending` against the 12,000 s budget. `make test` prints the time of every bench.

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
| pd | in | power-down, active high, asynchronous; it resets fesk_cal. fesk_cal has no other reset, so pd must be high while the supplies come up |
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
