# CI budget

CI runs the README's two commands on a clean clone: the tests, then the views, the layout of
`gilbert_core` and `signoff run`. The spec benches run on the schematic while `gilbert_mixer` has
no layout, so their cost here is the schematic's.

## Benches on the schematic

Measured with `/usr/bin/time signoff sim signoff/gilbert_mixer.toml BENCH --schematic --corner tt`
on this machine, one ngspice thread a run.

| Bench | Runs a corner | Simulated time a run | CPU a corner | Seven corners |
|---|---|---|---|---|
| conv | 1 deck, two tone levels | 2 x 700 ns (300 ns settling, 400 ns window) | 31 s | 3.6 min |
| dc | 1 deck, LO on and off | 2 x 320 ns (300 ns settling, 37 LO periods) | 14 s | 1.6 min |

That is 5.2 CPU minutes, about 2.6 minutes on 2 cores.

## Benches on the extracted core

The core_offset bench runs the core alone on signoff's RC extraction with KLU, at tt, ss_cold and
ff_hot only. Measured with `/usr/bin/time signoff sim signoff/gilbert_mixer.toml core_offset -j 1`
on this machine:

| Bench | Runs | Simulated time a run | Analysis time tt / ss_cold / ff_hot | CPU in all |
|---|---|---|---|---|
| core_offset | 3 corners, no mismatch | 24.9 ns (20 ns settling, 9 LO periods) | 45 / 39 / 60 s | 150 s |

That is 2.5 CPU minutes, about 1.3 minutes on 2 cores. The symmetric core extracts with 10478
resistors against 7873 before (6901 of them on GND against 4876), and one step of its transient
costs 2.3 times as much (104 s against 46 s for 60 ns at tt, `benches/symmetry/experiment.py`).
The extracted conv and dc of the whole block will carry that factor, so the projection below
grows by it until the own-extraction lever is measured.

## Whole CI

| Run | Command | Wall time |
|---|---|---|
| clean clone, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 192 s, while another job shared the machine |
| clean clone of commit 7bcd59f, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 176 s, of which the spec benches took 127 s |
| clean clone of commit b5595cb, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 281 s, of which the spec benches, with core_offset on the extraction, took 238 s |
| clean clone of commit 989fb5e, 2 cores | `HOME= taskset -c 0,1 bash .ci/run` | 304 s, of which the spec benches took 248 s |

The planned extracted runs scale the conv cost by about 100 (`reports/timing.md`). At 0.5 s of CPU
a simulated nanosecond, conv at seven corners would take 7 x 1400 ns x 0.5 s = 82 CPU minutes,
against 51 planned for 14 runs of 440 ns. The settling time of 300 ns is set by the quad gate bias
(about 75 ns) and was checked against a run with twice that settling (`doc/first_cut.md`), so the
levers of the next step must recover the difference.
