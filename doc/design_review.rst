Design review
=============

The plan of elemixsizer was read against the statement of work for failures in ordinary
operation, in limits and mode changes, and in budgets. Each finding below names the test or
run that covers it in this repository. Where that part is not built yet, the row says which
step builds it, and the part stands as a row of ``signoff/pending``.

Figures of the present design come from the CI run of commit 440d5c4 (``bash .ci/run`` on a
clean clone, ``build/signoff/gilbert_mixer/report.json``) unless a row names another run. That
commit carries the design of commit 11afbec, so runs of 11afbec are cited for what CI does not
run. Figures of earlier designs are written in the past tense with the run and the commit that
made them.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - A dc bench that probes devices (``@m...``) is void on the extracted netlist, where
       devices are renumbered, so supply_current fails at every corner.
     - Benches run by signoff probe only ports and nets labelled in the top cell. Saturation
       margins come from schematic runs.
     - ``tests/test_benches.py`` holds every deck that ``signoff/gilbert_mixer.toml`` names
       free of ``@`` probes. The dc run on the extracted netlist waits for the layout of the
       whole mixer, and the rows ``gilbert_mixer:spec:*`` stay open until then.
   * - D2
     - high
     - With IF tones at 5 and 10 MHz the 15 MHz product also holds third-order terms of one
       tone and of the LO, so by the review's estimate IIP3 can read up to 1.8 dB high.
     - Tones at 5 and 7.5 MHz IF, a 400 ns window and IM3 read at 10 MHz, with the
       2.5 MHz product printed as a cross-check. Replaced by the plan of E1.
     - ``tests/test_measure.py`` reads a synthetic waveform with every other product of order
       two and three, and
       ``tests/test_benches.py`` runs the conv deck through signoff on an ideal cubic block
       against the closed-form IIP3. The slope check is the iip3_spread row of our own, which
       holds the two conv levels within 0.5 dB at every corner. On the schematic the two
       levels lie at most 0.134 dB apart (tt_cold).
   * - D3
     - high
     - The pelgrom_power fault is missed when the patched code is not what runs, or ends
       as a crash when lengths are in metres.
     - Every make target runs ``PYTHONPATH=src python -m elemixsizer``. Lengths are in um,
       and a length that looks like metres stops the tool with exit 2.
     - ``Makefile`` (every target), ``tests/test_inputs.py`` (a length in metres is
       refused). The fault and the recomputed-prediction test come with verify.
   * - D4
     - high
     - A sigma from 40 samples has an 11 % standard error, so a correct model misses a
       25 % band at one of six corners too often.
     - verify takes 160 fixed-seed samples a corner from several copies of the block in one
       netlist.
     - Not built yet (verify, step 6).
   * - D5
     - medium
     - A wildcard item in the pending list hides a new miss, and a hard verify gate fails
       every landing on a listed miss.
     - Pending rows name exact items. Our own checks print each comparison under its own
       key, and CI fails on an unlisted miss and on a listed pass.
     - ``signoff/pending`` holds only exact signoff items. The rule for our own keys comes
       with verify and check-layout, the first checks that print such keys.
   * - D6
     - high
     - Fault entries that re-run several rows cost more CPU than the sign-off itself.
     - One fault entry each, on the cheapest catching item.
     - Not built yet (faults, step 7).
   * - D7
     - high
     - The run count left out verify, and the slowdown of the extracted netlist was
       unknown.
     - A run-count table, the tail-inductor row at tt only, and one LO-on transient timed
       on both netlists in the first layout step.
     - ``reports/timing.md`` (``make timing`` on the first cut's core, commit a526da3) gave
       an extracted-to-schematic ratio of 556 against the assumed factor of 5, while a coarse
       extraction without supply meshes ran at 40 times the schematic. The spec benches
       therefore needed a lighter netlist through the ``extracted`` key before they could run
       in CI, and the project's own reduced extraction took that place
       (``reports/ci_budget.md``).
   * - D8
     - medium
     - The plan put one sizing pass at about 45 minutes on 2 cores, so three do not fit an
       issue.
     - Sizing iterates on the schematic at the worst corner before the extracted sign-off.
     - Order of work. No run covers it yet.
   * - D9
     - medium
     - Device tables in CSV stop at VSB 0.3 V, while node A sits higher with the LO
       running.
     - Seven corners, VSB 0 to 0.8 V, float32 ``.npz``.
     - Not built yet (tables, step 3). Node A lies at 0.382 V to 0.506 V with the LO running
       and at 0.235 V to 0.368 V with it off over the seven corners, inside the planned grid.
   * - D10
     - high
     - Heavy bleeding starves the quad, whose nonlinear input conductance sets IIP3, so gain
       and IIP3 cannot both hold at 85 C.
     - An IIP3 model and a sizing constraint at 85 C.
     - The re-sized design holds gain and IIP3 at 85 C and at -40 C on the schematic
       (conv at seven corners). The IIP3 model and its verify comparison are not built yet.
   * - D11
     - medium
     - Sizing with the LO off misplaces node A, and with it the quad current, headroom and
       load offset.
     - Node A is solved with the LO running, and dc takes means over whole LO periods.
     - dc runs the LO on and off and takes means over 37 LO periods. Node A rises from
       0.300 V to 0.442 V at tt when the LO starts, and the quad current rows hold with the LO
       on and off at seven corners. The LO-on solver is not built yet.
   * - D12
     - medium
     - Dummies with only the gate tied add devices to LVS, and an ABBA quad cannot centre
       each device.
     - Dummies tie gate, source, drain and body to the rail. The quad is placed as
       M3 M4 M5 M6 over M6 M5 M4 M3.
     - signoff's lvs of ``gilbert_core``, and ``tests/test_layout_emit.py`` (placement order
       and shorted dummies). The centroid check comes with check-layout.

Cases from the second review
----------------------------

These cases were found by reading the plan. Each holds for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 30

   * - Case
     - Failing case
     - Rule
     - Covered by
   * - R1
     - Gain, IIP3 and current run without mismatch, while the quad carries the small
       difference of two mirrored currents. At 93 % bleed, bleeders 4 % strong halve the
       quad current and the Monte Carlo rows pass more easily.
     - verify runs a mismatch Monte Carlo of conv and dc at tt, held to the locked gain,
       IIP3 and current limits, and the sizing bounds the bleed ratio by the quad
       current's sigma.
     - The bleed ratio is set by the replica branch's geometry. In
       ``design/gilbert_mixer/sizes.yaml`` the bleeders are 64 um against MB3's 26 um and the
       pair 160 um against MB2's 45.7 um, a ratio of 0.70. Over 40 mismatch samples at tt on
       the schematic (``build/final/dc40`` and ``build/final/conv40``, commit 11afbec) the
       quad current stayed between 310 uA and 423 uA a side with a sigma of 22.6 uA, the gain
       at 18.10 dB or more and IIP3 at -9.11 dBm or more (``doc/first_cut.md``, Gain and IIP3
       under mismatch). The Monte Carlo in verify, held to the limits in CI, is not built yet
       and stands as ``brief:predict:gain`` in ``signoff/pending``.
   * - R2
     - The IM3 slope check accepts a slope of 2.5, which lets IIP3 read 2.5 dB high, and it
       runs only at tt.
     - conv runs both tone levels at every corner, reports the lower IIP3 and fails unless
       the two agree within 0.5 dB.
     - conv runs -33 and -43 dBm a tone at every corner and prints the lower IIP3 as
       iip3_dbm. The row iip3_spread holds the two within 0.5 dB and gain_spread their gains
       within 0.1 dB. On the schematic the spreads are at most 0.134 dB (tt_cold) and
       0.089 dB (ff_cold). The rows on the extracted netlist wait for the layout of the whole
       mixer.
   * - R3
     - The resistor and capacitor crossings run only dc, which cannot see a gain loss from
       low poly resistance.
     - conv runs beside dc at every resistor and capacitor crossing, at -40 C and 85 C,
       held to the gain and IIP3 limits.
     - The eight crossings ran conv and dc once outside CI, on the schematic and around the
       extracted core (``signoff/crossings.toml``, ``build/crossings``, commit 662cb1b,
       ``doc/first_cut.md``, Crossings). They are not corners of the sign-off yet and stand
       as ``brief:crossings`` in ``signoff/pending``.

Findings of the review of the first cut
---------------------------------------

The first cut (commit 203abbc) was worked through ngspice on the schematic, and its extraction
was timed. The re-sized design in ``doc/first_cut.md`` answers the rows below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - The first cut missed the IIP3 row at tt and at 85 C, with only part of the RF current
       reaching the quad.
     - Node A's capacitance was cut (bleeders of 64 um at L 0.35 um and a pair of 112 um at
       commit 3d15215, the pair at 160 um since E3), and gain margin was traded for IIP3.
     - conv at seven corners: IIP3 at least -9.91 dBm (ff_cold), gain at least 17.53 dB
       (ss_hot). The attempts are in ``doc/first_cut.md``.
   * - C2
     - high
     - The quad carried 0.18 mA a side against 0.28 mA designed (the first-cut run,
       ``benches/first_cut/run.sh``, commit 203abbc), because the bleeder mirror's diode ran
       below the bleeders' source-drain voltage.
     - A replica of one side of node A held at the sensed mean of SA and SB by an amplifier
       sets the bleeder ratio by geometry.
     - The quad_current_lo_on and quad_current_lo_off rows of dc at seven corners (353 to
       384 uA a side with the LO running and 333 to 372 uA with it off, against 380 uA in
       ``design/gilbert_mixer/sizes.yaml``).
   * - C3
     - high
     - The quad empties at every LO crossing, which neither model carried.
     - The LO-on operating point carries C_A dV_A/dt.
     - Not built yet (the physics and verify). The conv figures at seven corners include the
       effect.
   * - C4
     - medium
     - The quad current is the small difference of two large currents, and under mismatch the
       first cut's had a sigma of 18 % (12 seeds at tt, ``benches/first_cut/mismatch.sh``,
       commit b6d15b4).
     - A row of our own holds the quad current in every mismatch sample.
     - dc over 40 mismatch samples at tt (``build/final/dc40``, commit 11afbec): the quad
       current with the LO running has a sigma of 22.6 uA, 6.1 % of its nominal 370 uA, and
       its least is 310 uA (sample 15), above the 250 uA floor of the dc rows. The
       characterisation on the sizes of commit 3d323a2 had given a mean of 368 uA, a sigma of
       32 uA and a least of 290 uA (``build/sim/quad_mc``, ``reports/characterisation.md``).
       The row on the offset bench comes with that bench.
   * - C5
     - medium
     - A sizing variant settled with node A high and the quad off (attempt M at ss_cold,
       ``benches/sizing/run.sh`` of commit 3d15215).
     - A floor on the static quad current, and dc rows that catch a starved side. On a supply
       ramp MC, from AO to GND, holds AO low, so MA6 starts off and the block stays out of that
       state. MS does not release a block forced into it. Released with node A, AO, VR or VBP
       held, the block stays there until leakage discharges AO.
     - quad_current_lo_off (at least 250 uA) and node_a, node_b (0.35 V to 0.65 V) at seven
       corners. The supply ramp and the bad-guess operating point at tt, ss_cold and ff_hot
       are in Sizes of the Gilbert mixer (VBP amplifier, ``build/final/startup``, commit
       11afbec). No bench releases the block from a forced state.
   * - C6
     - high
     - The extracted core of the first cut simulated 556 times slower than the schematic
       (``make timing``, commit a526da3).
     - KLU, a planning ratio of 100, a conv window no longer than it must be.
     - ``reports/timing.md``. KLU is on in ``signoff/gilbert_mixer.toml``, and
       ``reports/ci_budget.md`` measures each bench on the block around an extracted core.
   * - C7
     - high
     - The extracted core of commit 327e250 gave -6.6 mV of IF offset at tt with no mismatch,
       against 0 on the schematic (``studies/symmetry/experiment.py``,
       ``reports/core_symmetry.md``). Unequal LO coupling into SA and SB, and substrate
       terminals that Magic joins across rows, each made half of it.
     - The IF tracks lie next to the LO channel, and every row is its own mirror image with the
       A and B sides exchanged.
     - The core_offset row of our own holds the extracted core to 0.3 mV at tt, ss_cold and
       ff_hot in every sign-off run (-0.086, -0.089 and -0.070 mV). ``tests/test_layout_emit.py``
       holds the rows and the drawn units to their mirror images. The experiments are in
       ``reports/core_symmetry.md``.

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - The revised plan's recount needs 66 minutes on 2 cores against 60.
     - Three levers measured before the first extracted sign-off.
     - Not built yet (the layout of the whole mixer). The conv window is 332 ns of settling
       and 400 ns of window a level, against 440 ns planned, and ``reports/ci_budget.md``
       measures the levers.
   * - P2
     - high
     - No tone plan on a 5 MHz grid keeps both IM3 products in bins of their own.
     - Tones at 5 and 7.5 MHz, a 400 ns window, IM3 at 10 MHz. Replaced by the plan of E1.
     - ``tests/test_measure.py`` (every IM3 bin free of other odd products of order three or
       lower) and the conv bench.
   * - P3
     - high
     - A static replica of node A sits at node A's LO-off voltage, under its LO-on mean, which
       moves the quad current when the LO starts.
     - The replica's drain follows the sensed mean of SA and SB.
     - quad_current_lo_change at seven corners: the LO-on current is 3.2 % to 5.9 % above the
       LO-off current. conv holds IIP3 at the three cold corners.
   * - P4
     - high
     - Gain times the IIP3 voltage does not depend on gm1, and 85 C costs part of it.
     - The sizing works on the sum of gain and IIP3 at the worst corners, with res_high_po
       loads.
     - conv at tt_hot, ss_hot and ff_hot (gain 17.53 to 18.16 dB) and at the cold corners,
       where IIP3 binds. The attempts in ``doc/first_cut.md`` list the sum of each.
   * - P5
     - medium
     - The quad current read from the IF common mode errs by the loads' temperature
       coefficient.
     - The loads take their current from VDDL, fed through a 0 V source.
     - The dc bench's Vload and the quad current rows at seven corners.

Findings of the review of the re-sized block
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - With IF tone 2 at 7.5 MHz both IM3 bins held a second-order product (2 f1 at 10 MHz,
       f2 - f1 at 2.5 MHz), and under mismatch the IIP3 spread of sample 27 read 0.64 dB
       (``signoff sim signoff/gilbert_mixer.toml conv --schematic --samples 40 --corner tt``,
       commit 7725e51).
     - IF tone 2 at 12.5 MHz (RF tone 2 at f_LO + 2.5 f_IF), IIP3 read at 2 f1 - f2 = 2.5 MHz,
       and 2 f2 - f1 = 20 MHz printed as a cross-check. The ratio is one constant of
       ``measure/tones.py``, which the bench writer imports. Since G1 both products are judged.
     - ``tests/test_measure.py`` enumerates every product of order four or lower and holds each
       IM3 bin free of all of order three or lower, naming 3 f1 - f2 and 4 f1 as the sharers.
       It also reads a waveform with every other product to order three at 20 mV unchanged.
       The cubic block gives the closed-form IIP3 within 0.2 dB through the real deck
       (``tests/test_benches.py``). conv over 40 samples at tt (``build/final/conv40``, commit
       11afbec): the worst spread is 0.105 dB (sample 39).
   * - E2
     - high
     - With RS1 and RS2 on res_xhigh_po, conv samples 7 and 39 at tt did not simulate
       (``build/mc/conv40``, commit 989fb5e): an overflow in the body of RS2, and a failed
       transient operating point.
     - The res_xhigh_po body model falls through zero resistance at about 58 V across a
       6.9 um strip, which Newton's early iterates reach (``doc/first_cut.md``, Operating
       point). RS1 and RS2 became res_high_po strips, whose body is linear, and dc and conv
       start the operating point from a nodeset on SA, SB, IFP and IFN.
     - conv and dc over 40 samples at tt printed every figure in every sample
       (``build/final/conv40`` and ``build/final/dc40``, commit 11afbec).
   * - E3
     - high
     - The block around the extracted core of commit e8cac02 lost 1.07 dB of gain at ss_hot
       (15.88 to 14.81 dB, limit 15 dB) and gained 0.52 dB of IIP3 at ff_cold, so gain at
       ss_hot plus IIP3 at ff_cold fell from 6.66 to 6.11 dB (``build/split``). SA and SB
       carried 120 fF of wiring each, 24 fF of it between them.
     - Split by cause, the coupling between SA and SB cost 0.40 dB of that sum, and node A's
       capacitance to ground, the supplies and the IF nets moved gain and IIP3 by about as much
       in opposite directions. The writer now draws signal tracks 0.5 um wide, which leaves
       17.7 fF from SA to SB (``parasitics couplings`` on signoff's extraction in the CI run).
       At commit 9ce2d7d the circuit took a 160 um pair at 1.28 mA, a load drop of 0.5 V, the
       bleeder replica at 6.5 um and RX at 5.3 um, and the quad now carries 370 uA a side at
       tt. The settling window grew to 332 ns, four times the 83 ns time constant that the
       larger RX gives at ss_hot (``build/final/settle_ss_hot``, commit 11afbec).
     - ``doc/first_cut.md`` (Margin after extraction): the split, the layout variants and every
       circuit attempt with its command (``studies/postlayout/attempt.sh``). With the extracted
       core (``studies/postlayout/assemble.py ... --core build/own/gilbert_core.spice --out
       build/final/extracted``) the design of commit 9ce2d7d reached a least gain of 16.15 dB
       (ss_hot), a least IIP3 of -8.44 dBm (ff_cold) and a supply current of at most 2.84 mA at
       the seven corners, and every dc row of our own held. G5 gives the figures after the loop
       repair. The core's 40-sample offset sigma is 2.39 mV against 2.15 mV on the schematic
       (``build/final/core_offset40``, commit 9ce2d7d, whose core and bench are unchanged).
   * - E4
     - high
     - On the block around signoff's extraction of the core of commit 4c23b64, one conv run at
       two levels took 1179 s of CPU and one dc run 333 s (``build/postlayout/clean``), so the
       seven corners of the two benches alone came to 176 CPU minutes, 88 minutes on 2 cores.
     - conv stepped at a 32nd of the LO period (a 40th since G1), dc reads its LO-off figures
       from the operating point, and the block is simulated on the project's own extraction:
       signoff's RC network cut to the nodes that a device, a capacitor or a port touches and
       thinned where an edge carries under a hundredth of its nodes' conductance (``make
       extraction``). The settling stayed at four time constants of the quad gate bias (72 ns
       measured at commit 4c23b64, 83 ns since E3). dc keeps a 48th, because a 32nd moved
       node A by up to 0.47 mV at commit 4c23b64.
     - ``reports/ci_budget.md``: each lever against signoff's extraction at tt, ss_hot, ff_cold
       and ff_hot through ``studies/postlayout/assemble.py`` and ``compare.py``, with the
       commands. With the own extraction one conv run took 144.3 s of CPU and one dc run
       45.1 s at commit 4c23b64, and 166.2 s and 49.7 s on the design of commit 11afbec (clean
       runs at tt, ``build/final/cost``).
   * - E5
     - medium
     - measure took a lower-level file equal to the upper one, a dc window of one LO period
       and an all-zero supply column, and small mutations of the code left the tests green.
       ``parasitics couplings`` printed 0 fF for a net that does not exist.
     - measure refuses tone levels not 10 dB apart within 0.1 dB (so swapped or repeated
       files too), a dc window under 37 LO periods, a supply or quad current column that is
       zero everywhere and a repeated column name. The dc mean is trapezoidal, exact for a
       drift. ``parasitics couplings`` refuses an unknown net.
     - ``tests/test_measure.py`` and ``tests/test_parasitics.py``, with cases just past each
       limit in both directions. Eleven mutations of the kinds the review named (the mean one
       point late, two points a period accepted, the tolerances of whole periods and of the
       level step doubled, the dc count off by one, the maximum in place of the mean of a
       port's terminals, negative values accepted, m read before meg, a port terminal at
       1 ohm) were applied one at a time outside CI at commit 989fb5e, and each turned a test
       red. The review's own list of mutations was not at hand, so its survivors were not
       replayed one by one. The dc chain is checked against a stub of resistors and sources
       through ``signoff sim`` (``tests/test_benches.py``, within 0.1 %).
   * - E6
     - medium
     - At ff_hot the amplifier that set VBP left its range. VBP had to rise above what the
       PMOS pair's tail node allowed, so MA2 and the tail MA5 were in triode and VR stood up
       to 103.5 mV above VM with the LO off (the earlier amplifier of commit e8cac02, attempt
       0 in ``doc/first_cut.md``, VBP amplifier). MA5 was in triode with the LO running at
       every corner.
     - The pair's output AO now drives MA6, whose current flows through the diode MA7, made of
       bleeder fingers (one at first, four since G1), and MA7 sets VBP, so VBP's range no
       longer falls on the pair. The tail has a diode of its own (MA8, fed from IBIAS by MA9),
       and MC, an NMOS capacitor from AO to GND (through RZ since G1), sets the dominant pole
       and keeps MA6 off during the supply ramp. dc and conv start VR at node A's guess.
     - The dc bench prints VR - VM as vr_vm_mv and vr_vm_off_mv, held to 10 mV either way by the
       rows vr_vm_lo_on and vr_vm_lo_off (-2.4 mV to -1.4 mV at seven corners).
       ``studies/probes/amplifier.spice`` gives every amplifier device at least 127 mV of
       vds - vdsat at seven corners with the LO off and on (``build/final/probe``, commit
       11afbec), and ``studies/probes/loop_gain.py`` gives 62.4 to 73.0 degrees of phase
       margin (``build/final/loop``). ``tests/test_measure.py`` reads a known +1 mV as +1 mV
       and refuses a missing or garbled VR or VM column, and ``tests/test_benches.py`` runs the
       dc chain on a stub with VR 1 mV above VM. The figures and attempts are in
       ``doc/first_cut.md`` (VBP amplifier). The amplifier as it landed at commit fbe21be
       read an error of -3.07 mV to -1.23 mV with 66.5 to 75.2 degrees of phase margin
       (``build/amp/final``, ``build/amp/loop_final``), and on the re-sized core of E3 an error
       of -4.5 mV to -2.1 mV with 71.7 to 79.4 degrees (``build/final/schematic`` and
       ``build/final/loop`` of commit acc2c2f). Under mismatch at tt that error had a sigma of
       9.5 mV, which G2 took on.

Findings of the review of the margin after extraction
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - high
     - The iip3 row read only the IM3 product at 2.5 MHz. At ff_cold on the schematic it gave
       -9.79 dBm, while the 20 MHz product gave -10.09 dBm, under the limit, because the VBP loop
       answered node A's common mode at the 7.5 MHz tone spacing with a lag
       (``build/base/schematic``, commit acc2c2f).
     - iip3_dbm is the lowest of both sidebands at both levels, each sideband is printed, and
       the row of our own iip3_sideband holds their difference within 0.3 dB. Held ideal in
       turn, VBP, AO and VM each removed the difference, so the loop was made fast enough to
       answer in phase: MA7 and MA6 at four fingers, MC through RZ, crossover 58 to 97 MHz, 62 to
       73 degrees of phase margin (``build/final/loop``, commit 11afbec). conv steps at a 40th
       of the LO period, because at a 32nd the lower level's sideband difference read up to
       0.08 dB high (``build/final/schematicN``, commit 11afbec).
     - ``tests/test_measure.py`` (unequal sidebands in both orders, the difference at the level
       where it is larger, just past the row, a missing or garbled 20 MHz product) and
       ``tests/test_benches.py`` (the cubic gives both sidebands within 0.1 dB of the closed
       form, and a block with memory gives the sideband that a phasor calculation predicts).
       ``signoff sim signoff/gilbert_mixer.toml conv dc --schematic -j 7 --out
       build/final/schematic`` at commit 11afbec and the CI run both give sidebands at most
       0.136 dB apart and the worse one at -9.91 dBm at ff_cold. Around the extracted core
       (``build/final/extracted``, commit 11afbec) they lie at most 0.059 dB apart. The
       experiments and attempts are in ``doc/first_cut.md`` (VBP amplifier, The loop at the
       tone spacing).
   * - G2
     - high
     - The VBP amplifier's input mismatch gave VR - VM a sigma of 9.5 mV at tt, and 11 of 40
       samples fell outside the 10 mV rows (``build/mc40``, commit acc2c2f).
     - The pair is 2 x 13 x 1.3 um and the mirror 10 x 2.5 um on a 22 uA tail, as attempt a3
       set them (``studies/postlayout/attempt.sh`` from commit 860eb3f).
     - dc over 40 samples at tt, ``signoff sim signoff/gilbert_mixer.toml dc --schematic
       --samples 40 --corner tt -j 3 --out build/final/dc40`` at commit 11afbec: sigma 2.59 mV,
       every sample within -7.4 mV and +4.1 mV. Start-up at tt, ss_cold and ff_hot and the phase
       margin in ``doc/first_cut.md`` (VBP amplifier).
   * - G3
     - medium
     - The IF common mode fell under 0.95 V in 2 of 40 mismatch samples at tt (0.911 V,
       ``build/mc40``, commit acc2c2f).
     - The replica MB2 and MB3 runs at four times its width, so its mismatch, which both sides
       share, moves the IF common mode less (quad current sigma 33.4 uA in that run and
       22.6 uA in ``build/final/dc40``).
     - The same dc run over 40 samples, read by ``studies/postlayout/samples.py``: every dc row of our
       own holds in every sample, the IF common mode at least 0.956 V (sample 12). conv over the
       same 40 samples holds every conv row in every sample.
   * - G4
     - medium
     - The RF gates' wiring resistance raised IIP3 by 0.8 dB at ff_cold around the extracted
       core of commit e8cac02 (``build/split``), unexplained.
     - Split by removing the gates' capacitance, their resistance (scaled by a thousandth) and
       both from the own extraction (``build/gates``, commit 11afbec). The resistance raises
       IIP3 by 1.38 dB and costs 0.68 dB of gain at ff_cold. The lumped input pole (57.9 ohm,
       315 fF, 8.7 GHz) explains only 0.2 dB of that, so the rest acts through the pair's
       feedback from node A, which is not split further.
     - conv at ff_cold and ss_hot around the edited cores (``build/gates``, ``doc/first_cut.md``,
       Margin after extraction, RF gates). Without the gates' contribution IIP3 reads
       -10.02 dBm at ff_cold, 0.02 dB under the row, so the margin rests on the drawn gate
       routing. This stays an open miss in ``doc/first_cut.md`` for the whole layout.
   * - G5
     - medium
     - The schematic's IIP3 margin at ff_cold was 0.21 dB (``build/final/schematic`` of commit
       9ce2d7d), and the extracted core's rise carried the extracted figure.
     - The design is judged on the block around the extracted core at seven corners, with the
       schematic beside it and the difference split by cause (G4).
     - ``python3 studies/postlayout/assemble.py conv dc --corner ... --core
       build/own/gilbert_core.spice --decks build/final/schematic --out build/final/extracted``
       at commit 11afbec: gain at least 16.07 dB (ss_hot), IIP3 at least -8.43 dBm (ff_cold),
       supply at most 3.28 mA, against the targets of 15.8 dB, -9.2 dBm and 3.6 mA. On the
       schematic the worse sideband keeps 0.09 dB at ff_cold. The whole block is not drawn yet,
       so the rows ``gilbert_mixer:spec:*`` stay in ``signoff/pending``.
   * - G6
     - medium
     - The sizes reader took a resistor given to the core and dropped it from every view, and
       it took a net that one terminal touches, a PMOS body on GND and a port list without
       VDDL, each with exit 0.
     - The reader checks the block before any view is written: the kind of each device
       against its model and cell, every net touched by two terminals or by one and a port,
       the required ports of the block, each body on its rail unless the entry gives a
       ``body_reason``, unique device names of one word, and the benches' node voltages
       between 0 and the supply. Each error is one line naming the device and the field,
       exit 2, and nothing is written.
     - ``tests/test_inputs.py``: a bad sizes file for each rule, each stopping ``emit`` with
       one line and no views, and an edit just inside each rule (node voltages at 0 and at the
       supply, a net of one terminal that is a port, PMOS bodies on VDDL, a body off its rail
       with its reason) that is written. The committed views are unchanged by the check.
   * - G7
     - medium
     - The documents gave figures of earlier circuits as current, and ``doc/first_cut.md``
       contradicted itself on the current allowed and on MB7's width.
     - Every figure names the run and the commit that made it, or is removed, and the
       contradictions are settled against ``design/gilbert_mixer/sizes.yaml`` and
       ``report.json`` of the clean-clone CI run of commit 440d5c4.
     - Reading ``doc/first_cut.md``, this table and ``reports/ci_budget.md`` against that
       ``report.json``. ``reports/characterisation.md``, ``reports/core_symmetry.md`` and
       ``reports/timing.md`` were not read this way.
   * - G8
     - low
     - xschem started in the project root showed gilbert_core as a missing symbol, and the
       written schematic is a grid of devices with net labels and no wires.
     - A project ``xschemrc`` that adds ``design/gilbert_mixer`` and ``benches/mixer`` to the
       kit's search path. Drawing the schematic in the circuit's shape is left to the report
       step and stands as ``brief:emit:xschem`` in ``signoff/pending``.
     - ``tests/test_netlist.py`` opens gilbert_mixer, gilbert_core and the three benches with
       xschem from the root in batch mode with an empty HOME, finds no missing symbol and
       finds every committed netlist line in the root's netlist.
   * - G9
     - medium
     - A draw of 40 single-line mutations over ``measure/``, ``parasitics.py`` and the
       post-layout scripts left ten real survivors: the whole-steps bound could double, a
       reduced netlist could be written as ``.subckt .subckt``, a five-field device line
       crashed, and settling's block means and assemble's main had no test. ``parasitics
       edit`` given a net that does not exist wrote an unchanged copy labelled as edited.
     - Tests at 0.008 and 0.012 of a step on each side of the whole-steps bound, a wrdata file
       with trailing blank lines and one with a garbled first line, the cell name and ports of
       every written netlist read back, one-line refusals of a device without a model, of
       every missing pair of an ``--even`` group and of an edit or a ``resistance`` path whose
       net or gate does not exist, with nothing written. settling's block means are checked
       against hand figures of a step and a ramp, its table order holds with growing and
       ringing nodes in both input orders, and assemble's main runs a resistor stand-in end to
       end with and without ``--decks``. Bad input exits 2 in measure and parasitics.
     - ``tests/test_measure.py``, ``tests/test_parasitics.py``, ``tests/test_postlayout.py``.
       Each test was run once against one-line mutations of its file in a scratch copy (13 in
       ``measure/``, 24 in ``parasitics.py``, 23 in ``settling.py`` and ``assemble.py``, the
       named ones among them), and every mutation failed the tests. The mutations are not kept
       as planted faults.
   * - G10
     - high
     - The gain was gm times a poly load with gm set by the benches' ideal 80 uA, so it followed
       the poly sheet. Around the extracted core (commit 11afbec, crossings run of commit
       662cb1b) the gain read 14.78 dB at ss_hot with resistors and capacitors low, the IF common
       mode 0.924 V and IIP3 -10.62 dBm at ff_hot with them high, and the gain spanned 5.25 dB.
     - The block makes its reference from RREF, a res_high_po strip of the loads' width, into the
       diode MB1 (a V/R reference), chosen by hand calculation against a constant-gm reference and
       then by three recorded attempts (``doc/first_cut.md``, Bias reference). VDDR carries the
       reference current, which dc prints under the row ``reference_current`` of our own, and the
       benches feed IBIAS nothing. ss_hot_rc_low, ss_hot_rc_high and ff_cold_rc_high are corners
       of ``signoff/gilbert_mixer.toml``.
     - The reference CI run (commit 4f65f94) judges every row at the ten corners on the schematic,
       and ``assemble.py`` around the extracted core (``build/a1x``, design of 4f65f94) meets every
       row of the specification and of our own there: gain at least 15.44 dB, IIP3 at least
       -8.67 dBm, supply at most 3.53 mA. Two targets of the step stay open as ``design:`` rows
       (the least gain under 15.8 dB and a gain spread of 4.01 dB against 3 dB), and the
       schematic's IIP3 at ff_cold_rc_high (-10.26 dBm) as ``gilbert_mixer:spec:iip3/schematic``.
       Start-up at tt, ss_cold and ff_hot and the 40 mismatch samples of dc at tt hold every dc row.
       ``tests/test_inputs.py`` refuses a missing or misplaced reference resistor and a mirror
       that puts the pair 5 % off ``bias.pair_ua``.
   * - G11
     - medium
     - Documents said MS releases the node-A-high state, and omitted that loading SA and SB, or
       a supply under 1.5 V, fails the gain row.
     - Corrected in Sizes of the Gilbert mixer and C5.
     - No bench.
