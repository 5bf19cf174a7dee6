Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. The cases were worked from the kit's model parameters, with no
simulation. A second reading of the plan and the specification added the last
row. The table keeps each finding with the case that showed it, the fix, and
the test or run that now covers it. The figures of the runs below come from
the first cut's schematics and name the run that made them; the rows' present
figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With NMOS diodes or followers at ss_cold (1.62 V, -40 C, thick-oxide
       thresholds near 1.5 V with body effect) the pump barely starts, and the
       start-up integrates to 21 to 33 us against 25 us.
     - blocks the specification
     - S1, Sf, S12 and So are PMOS with switched wells, each driven by a CVSL
       from its own well, so they have full gate drive from the first edge.
     - startup bench (row startup_time); run A below
   * - 2
     - A Thevenin model fitted near 4 V misses the rail-dependent start-up of
       the transistors by 37 to 65 %.
     - blocks model_startup
     - The model takes Voc(vboost) and R(vboost) tables per corner.
     - model bench (row model_startup)
   * - 3
     - The comparator's kick of 10 to 20 fC on the 0.7 MOhm tap gives 21 to
       60 mV at the tap, 90 to 260 mV at the rail.
     - risks output_low and output_high
     - Matched capacitive divider, 1.0 pF over 3.4 pF, beside the resistors.
     - comparator bench (row comparator_kick); run B below
   * - 4
     - Once the core is drawn, a node list written from the schematics names
       nets that Magic renames, and a failed measure keeps an old value.
     - risks device_stress
     - The stress bench reads every MOS device from the simulated netlist and
       checks its count against ngspice's own listing.
     - stress bench (row device_stress) and its Tcl tests; runs B and C below
   * - 5
     - A thick-oxide PMOS in the mux switch conducts only above 1.0 to 1.2 V,
       so the spread is at least 43 % and the worst Ron is mid-range.
     - risks switch_ron_spread
     - pfet_01v8_lvt in the transmission gate, both devices sized on the
       worst Ron over the sweep, and the bench prints where it lies.
     - ron bench (rows switch_ron and switch_ron_spread); runs B and D below
   * - 6
     - In skip mode C1 and C2 only share charge in an idle phase 2, so t1 and
       t2 reach 3.16 V at ff_hot, not 2 VDD, and the packet is 42 mV.
     - minor
     - Corrected phase table and packet formula, C1 = C2 = 5 pF.
     - regulation bench (row ripple)
   * - 7
     - Sf on before b1 has fallen lifts t2 toward 6 V; So on before t2 passes
       the rail draws about 48 mV back from it; a plain CVSL's off NMOS sees
       5 V.
     - risks device_stress and ripple
     - Edge order inside each phase, C1 no larger than C2, cascoded shifter
       pull-downs.
     - nonoverlap bench (rows edge_order, dead_time_short and dead_time_long); stress and regulation at ff_hot, run C below
   * - 8
     - The four planted faults were not in the CI budget.
     - minor
     - Four faults costed with their reruns. The no-dead-time fault is aimed
       at the nonoverlap bench's dead-time row rather than the supply current,
       since that bench is short.
     - the no-dead-time fault (taibs.toml, nonoverlap bench) and the cut
       core wire (taibs_core.toml, lvs), the mux PMOS width (ron rows, and
       the model's Ron table in its own bench) and the inverted clock-gate
       enable (logic bench) are built and caught in CI
   * - 9
     - The output, ripple, stress and start-up rows are specified on the
       extracted core, but the benches can meet them on the schematic core
       while the drawn core's only row is its own start-up. A wiring delay
       on b1 in the layout could then lift t2 toward 6 V unseen.
     - risks device_stress
     - Once the core is drawn, taibs_core becomes a listed cell of the
       configuration with its layout key, so that the regulation, startup,
       stress and model benches simulate the extraction made in the same
       run and fail when it is missing.
     - taibs_core is a listed cell with its layout key, and the run folders'
       cells.spice of the regulation, startup and stress benches hold its
       extraction (CI run of 2026-12-24 named in the README)

Review of the first cut
-----------------------

The first cut, with every block as transistors, was read as at a design
review, with the waveforms of its pump nodes, gates and wells. Its findings
carry the numbers of the plan's review record, and the table says how each
is now covered.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The wells were recharged through their junctions, by up to 1.14 V at
       ff_hot in regulation.
     - blocks the review
     - Each well is held by a channel: S1's by a thin low-threshold pair, Sf's
       tied to t1, S12's and So's by selectors driven full swing from their
       own shifters (design note, *Switches and their wells*).
     - stress bench, figure junction_fwd_max, row junction_forward of the
       project's own, met at every corner on the extracted core
   * - 10
     - S1 and Sf conducted backwards when b1 rose, their off level being the
       lagging well.
     - risks startup_time and output_low
     - The S1 and Sf shifters run from t1, the edge order gives them 3 ns or
       more to turn off, b1's edge is slowed to about 1 ns, and a native
       follower holds each off gate near VDD while the pump nodes are low.
     - core bench, figure block_vsg_max, row switch_blocking
   * - 11
     - So turned on while t2 was still 0.44 to 0.51 V below the rail at
       ss_cold.
     - risks output_low and startup_time
     - So turns on at e26 of the delay line (e20 until the early packets
       of start-up were found, see R5), its well's t2 side at e16.
     - regulation bench, figure so_margin_v, row so_margin; start-up
       bench, figure so_margin_startup_v, row so_margin_startup;
       rail_dip_mv removed.
   * - 12
     - The end of start-up was judged by no row.
     - risks output_high
     - The startup bench runs on 3 us past the rail reaching 3.9 V.
     - startup bench, figure vout_peak, row startup_peak
   * - 13
     - The kit's cells in taibs_ctrl ran with no junction areas.
     - minor
     - They are simulated from the kit's layout, extracted (parasitics "c").
     - the run folders' cells.spice, which lists them as extracted by Magic
   * - 14
     - The comparator decided before So was off.
     - minor
     - So turns off at the head of the delay line, and the comparator's
       strobe waits 2.3 ns (tt) behind two long-channel inverters.
     - comparator bench, figure delay_ns
   * - 15
     - The comparator's SR latch and ready started undefined.
     - minor
     - rst_n holds the latch at "below" while low.
     - whole-circuit benches; ready is judged by the logic bench and, on the
       transistors, by the startup, clockstop and overload benches

Review of the new switch scheme
-------------------------------

The new switch scheme was reviewed by a reviewer who had no part in it, with
the specification, the plan and the scheme's cells. The review ran the core,
regulation and stress benches and decks of its own at ss_cold and ff_hot,
with every pump node saved, and reasoned through the en and rst_n paths
without simulating slow supply ramps. It reported five faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Early in start-up at ss_cold So's well floated at 1.1 V while t2 stood
       0.74 V above it for 6.2 ns, because the well's shifter had no usable
       rail.
     - row missed
     - A thick cross-coupled pair joins the timed selector on wso, and later
       a native clamp from t2 (failure note So's junctions early in start-up
       and at the phase 2 edge).
     - stress bench, figure junction_fwd_max, row junction_forward
   * - R2
     - S12's well moved to t1 at e5, before b1 rose, while t2 was still above
       t1: 0.74 V of source-gate voltage in regulation at ss_cold.
     - risks switch_blocking
     - The well moves at e7, a stage after b1 rises.
     - core bench, row switch_blocking
   * - R3
     - Shifters pull down the well they run from, and So's gate followed wso
       down; the follower later lifted So's gate above a low rail.
     - row missed
     - So's shifter runs from the rail, and later So's follower too, so that
       it no longer lifts So's gate above a rail under VDD.
     - stress and core benches, row junction_forward
   * - R4
     - With en low and the rail loaded, t2 ends more than 0.6 V above So's
       well after about 50 us at ss_cold.
     - risks junction_forward
     - None needed. The case was reasoned, and does not occur when simulated:
       the cross-coupled pair takes the well up to t2 once the rail has
       fallen a threshold below it (run E below).
     - make en-low, outside CI (run E)
   * - R5
     - During start-up at ss_cold So turns on before t2 passes the rail in a
       third of the packets, worst -0.52 V.
     - minor
     - So turns on at e26 instead of e20 (failure note So turning on early
       in start-up).
     - startup bench, figure so_margin_startup_v, row so_margin_startup

One further case was noted with this review: in the first packet after
power-up at ff_hot, t1 fell to -0.22 V, so S1's thin-oxide well pair had
2.2 V across it. The core bench with t1 saved showed the same in every packet
of the first 1.5 us of start-up, down to -0.52 V and 2.50 V. S1's selector is
now split by oxide (failure note Thin oxide on t1 in S1's well selector). On
the extracted core its thin device sees at most 1.997 V at ff_hot and
1.641 V at ss_cold, VDD and the gate's undershoot on S1's edges, t1 is at
most 0.70 V above ws1 for 0.17 ns and ws1 at most 0.29 V below VDD, and the
core bench's switch_blocking figure is 0.467 V at ff_hot and 0.450 V at
ss_cold. These figures come from the core bench with extra print lines for
these nodes, run once at each of the two corners; no row of the project
holds the thin device's voltages.

Review of the later switch changes
----------------------------------

Four later changes to the switch scheme were reviewed by a reviewer who had
no part in them, with the specification, the plan, the changed cells and the
earlier reviews: So turning on at e26, S1's well selector split by oxide,
So's follower fed from the rail, and the native clamp from t2 on So's well.
The review ran the core, stress, regulation and start-up benches on the
schematic at ss_cold and ff_hot, decks of its own with every pump node saved
(en held low for 160 us with the rail loaded among them) and DC sweeps of the
native devices. It did not run the regulation bench at ff_hot, and it saw the
core before the well's shifter moved to the rail. It reported two faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - So's well still moved to t2 at e16 while So now turned on at e26. In
       start-up with 3 uA at ss_cold, t2 was still up to 1 V below the rail
       then, and So's rail-side junction was forward-biased by 0.71 to 0.98 V
       for up to 4.5 ns in eight packets, 0.5 ns short of the junction rule.
       The stress bench, at no load, does not meet the case.
     - risks junction_forward
     - The well's tap moved to e22, four delay points before So, which keeps
       the edge order's 1 ns gap at ff_hot. With the well's shifter on the
       rail, the core bench with 3 uA at ss_cold on the extracted core kept
       the well within 0.06 V of the rail with the tap at e20 and at e24; e22
       itself was not run in that bench.
     - core bench, with the well saved, run once at ss_cold on the extracted
       core; no row holds the loaded start-up's junctions
   * - L2
     - The thin device of S1's split selector reached 1.996 V gate to well
       and 1.998 V gate to VDD at ff_hot, 16 to 18 mV over the 1.98 V top of
       the supply range, for about 0.1 ns on each of S1's turn-off edges.
     - minor
     - None. The excess is the undershoot of S1's gate below 0 on its edges,
       and the b1 driver's thin PMOS sees the same (2.002 V). Away from the
       edges the device sees VDD, as every logic gate does.
     - no row holds thin-oxide voltages

The review found no fault in the follower fed from the rail or in the native
clamp: the clamp leaks 5 pA backwards at ff_hot with t2 at 3 V and the well
at 4 V, and with en held low for 160 us t2 stayed within 0.11 V of So's well.

Review of the signed-off design
-------------------------------

The signed-off design was read again as at a design review, with robustness
runs outside the project's benches on the extracted core, and nine faults
came out (B1 to B9). B2 and B3 concern the model, whose work is still to
come. The table gives the fix and the row or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - ff_hot, regulation at 3 uA, clock stopped low: the rail passes 3.84 V
       about 3 us later with ready still high, since ready and its arming
       were flip-flops on the clock cleared only by en and rst_n.
     - risks ready_rail
     - A missing-clock detector on vdd (taibs_clkwatch) drives a new lost
       input of the controller, which clears ready and shuts the clock gate
       and turns the rail clamp on, as rst_n does. It trips 0.33 to 0.68 us
       after the last edge over the corners and falls again within a few ns
       of the first new edge.
     - clockstop bench (rows ready_clock_stop and ready_clear_time) at every
       corner; clkwatch bench, clock stopped low and high; the logic bench
       checks ready on a 50 ns timer and stops the clock high and low
   * - B2
     - The model's packets are half the transistors' at ss_cold.
     - minor for the rows
     - Open: the model's own work.
     - to come, rows of the model's ripple and mean against the regulation
       bench
   * - B3
     - The model's rail holds when the clock stops.
     - minor
     - Partly open. The model's missing-clock detector clears ready and turns
       its rail clamp on, which empties the rail. Still open: the detector
       trips after its LOST_NS, 1 us unless set, not a time fitted per corner
       (taibs_clkwatch trips in 0.33 to 0.68 us), and the rail that the
       model shows is not brought up to date before then.
     - to come, the model's bench with the clock stopped
   * - B4
     - CI does not fit a 2-core machine: 375 CPU-minutes for one make test.
     - blocks landing there
     - Half the cores at once, the regulation window to 12 us, device bypass
       and KLU in the benches whose figures stay (doc/verification_cost.rst).
       The 6,000 s budget is missed after three recorded attempts, best
       6,103 s, and the repairs below add to it.
     - doc/verification_cost.rst; the total that .ci/run prints; pending row
       verification_cost
   * - B5
     - The simulated controller is the synthesised netlist, not the routed
       one that the datasheet named.
     - minor
     - cells/taibs_ctrl.spice is typed out from the routed netlist, its six
       clkbuf_1 clock buffers included.
     - ctrl-netlist test against a fresh run of the flow
   * - B6
     - No row holds the switches' blocking in skip mode.
     - risks switch_blocking
     - The startup bench, which runs on into regulation, measures the blocking
       voltage over start-up and the skips that follow, with windows taken
       from the core's taps and clock; the core alone keeps its own row from
       the supply's ramp.
     - rows switch_blocking (startup bench) and switch_blocking_core
       (taibs_core.toml) at every corner
   * - B7
     - A load on the idle rail in reset pulls it below ground and forward
       biases So's well shifter by 0.8 V at ss_cold.
     - risks junction_forward
     - A thick NMOS clamp (taibs_railclamp) holds the rail at ground while en
       or rst_n is low or the clock has stopped; 10 uA leaves it within 13 mV
       of ground.
     - stress bench with 3 uA on the rail until en rises and again after its
       clock stops (row junction_forward); railclamp bench
   * - B8
     - With a load the pump cannot carry, ready stays high below 3.84 V.
     - minor
     - Ready also falls after more than 7 decisions in a row to pump.
       Regulation from 0 to 3 uA pumps at most 2 periods in a row.
     - overload bench, a step to 60 uA from regulation (row ready_overload);
       regulation bench (row power_good_count); logic bench case with 35 uA
   * - B9
     - The junction row's 5 ns window passes a 1 V forward bias of S12's
       t1-side junction that lasts 1.4 ns every period.
     - risks the junction rule's intent
     - The stress bench integrates every source and drain junction's forward
       current over each clock period and prints the largest charge.
     - row junction_charge at every corner; Tcl cases with a known charge

Review of the ready and idle-rail scheme
---------------------------------------

The missing-clock detector, the power-good count and the rail clamp change
the architecture, so they were reviewed by a reviewer who had no part in
them, with the specification, the plan and the change (the working tree of
commit f0b98ff). The reviewer worked start-up at ss_cold, ff_hot at no load,
the supply ramp, en and rst_n in regulation and clock stops and restarts,
ran the benches and decks of its own under build/, and reported four faults.
The detector's mismatch was run there too: over 80 draws at ss with high
capacitors the earlier detector tripped at 1.43 us on average with a sigma of
0.144 us and 1.91 us at worst.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The detector's reference, four 20 um PMOS in series, left its middle
       nodes floating while the supply ramped, and they were simulated at
       -17 V: the stress bench read 18.7 V at ss_cold and 15.0 V at ff_hot.
     - blocks device_stress
     - One 20 um PMOS, and 8 um timers, which centre the trip between the
       clock's half period and the 2 us limit (0.25 to 0.89 us at the
       crossings).
     - stress bench (row device_stress); clkwatch bench at the corners and
       crossings; doc/failures/detector_floating_stack.rst
   * - S2
     - The clockstop bench gave no figure at ss_cold: the clamp took the
       precharged rail to 3.83 V before en rose, and ready had not risen
       when the clock stopped.
     - blocks ready_clock_stop
     - The bench precharges 3.95 V and releases rst_n and en at 1 and 2 ns;
       the regulation bench releases them as early, so that its first window
       no longer holds settling.
     - clockstop bench at every corner; doc/failures/clock_stop_before_ready.rst
   * - S3
     - With the clock stopped and a load on the rail, the clamp, which looked
       at en and rst_n alone, left the rail to fall to -0.53 V at ss_cold,
       and the mux switch's gate driver was forward-biased by 0.73 V.
     - risks junction_forward
     - The clamp also turns on while lost is high.
     - stress bench, whose clock stops at 11 us with 3 uA on the rail (row
       junction_forward); railclamp bench
   * - S4
     - The datasheet, the design note and a constraint's comment described
       the first cut of the controller (a count of 16 and a restart
       flip-flop), and the crossings and en-low configurations listed its
       cells, without the detector and the clamp.
     - minor
     - Documents and configurations brought to the present controller; the
       detector and the clamp are at the crossings.
     - doc/crossings.rst

The reviewer found sound: the detector's trip and release at the three
corners, the controller's release of rst_n and lost in either clock phase,
gclk free of glitches, and en low for 200 ns and 2 us in regulation at
ss_cold (4.45 V of stress, 0.583 V of junction bias, 89 fC of junction
charge). It also read 3 as the longest run of pumping periods in
regulation at ss_cold, where the CI run of commit 423592b reads 2, with
rst_n and en released at 1 and 2 ns.

Runs
----

The runs below used the schematics of 2026-12-24, with every block as
transistors. Run B is the sign-off run that CI makes, on the last commit of
that day. Runs A, C and D are ``make review-runs``, kept outside CI and made
one commit earlier (b15759d), before the junction perimeters of the b1
driver's output stage were corrected.

A. ``signoff sim signoff/taibs.toml startup --corner ss_cold``: the rail
   passes 3.6 V 12.29 us after en rises, into 100 pF and 3 uA (limit 25 us,
   design target 15 us).

B. ``signoff run signoff/taibs.toml``: the comparator's kick at the divider
   tap is 2.16 mV at tt (limit of the project's own row 2.5 mV). The stress
   bench measures 244 devices, largest 4.09 V at tt. The ron bench gives
   279 ohm at tt.

C. ``signoff sim signoff/taibs.toml stress regulation --corner ff_hot``: the
   largest device voltage is 4.18 V, gate to drain of So. t2 peaks at
   4.38 V, below the 5.05 V of the plan's budget, because So conducts as soon
   as t2 passes the rail and clamps it. The rail's largest fall within 10 ns
   is 1.9 mV, so So does not turn on early enough to draw charge back. The
   ripple is 46 mV.

D. ``signoff sim signoff/taibs.toml ron --corner ss_cold,ff_hot``: 243 ohm at
   ss_cold with its maximum at vin = 0.78 V, and 305 ohm at ff_hot with its
   maximum at vin = 0.48 V. The spread is 15.9 % and 10.4 %. The maximum lies
   mid-range at both corners, as the finding predicted.

E. ``make en-low`` on commit ea38470, before So's follower, its well's shifter
   and the native clamp changed, on the extracted core: en held low for 100 us
   from a regulation state (rail 4.0 V, t1 and t2 3.1 V) with 3 uA. The rail
   fell to 0.86 V at ss_cold and 1.52 V at ff_hot, with t2 at 2.06 V and
   2.05 V, so So's cross-coupled pair had taken over. The largest junction
   forward bias lasting 5 ns was 0.27 V at ss_cold and 0.23 V at ff_hot, and
   no device saw more than 4.0 V. The review of the later changes held en
   low for 160 us on their schematic, before the well's shifter moved to the
   rail, and found t2 within 0.11 V of So's well.

   The same ``make en-low`` was run again on 2026-12-25 on the extracted
   cores of commit 8ac7165 and of commit 4fff3fa (So's well shifter at half
   size). Both gave the same figures: the largest junction forward bias
   lasting 5 ns was 0.257 V at ss_cold and 0.232 V at ff_hot, at an input
   of the control logic, and no device saw more than 4.0 V. Those runs print
   no rail or t2 levels, so the levels above are from the run on ea38470
   only.

