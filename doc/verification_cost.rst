Verification cost
=================

One ``make test`` simulates the whole circuit about thirty times, each run
tens of thousands of time points of a circuit with some 2,300 equations. We
count its cost in ngspice CPU-seconds: every bench prints ngspice's own
statistics at the end of each run (``rusage all`` in a control block,
``.options acct`` in a deck without one), and scripts/run_cost.tcl adds up the
"Total analysis time" of every run under build/signoff, faults included, and
writes the table of runs. ``.ci/run`` prints the total at its end, and
``make cost`` prints it for the last sign-off run. The tcltest suite's own
ngspice runs (a few seconds) are not in the count.

The budget is at most 6,000 CPU-seconds for one ``make test`` and no run over
900 s, with no row eased and no locked corner or sample dropped, so that two
cores finish the sign-off well inside CI's 120 minutes.

Where the time goes
-------------------

These runs were made on 2 us of the regulation bench at tt, extracted core,
with ``signoff sim`` (configuration build/exp/taibs_exp.toml, not committed),
on commit c9157fd.

* About three quarters of the time is device evaluation, 5.2 Newton
  iterations a time point, and a fifth of all time points are rejected.
* Every rejection is a truncation-error rejection. With ngspice's iteration
  limit raised from 10 to 50 the run took exactly the same 4,229 accepted and
  1,112 rejected points, so no step was ever cut for want of convergence.
* The iterations come from the clock edges. With the clock held still the
  same circuit took 2.16 iterations a point and rejected 29 points; with the
  clock running and the pump held idle (en low) it took 5.1. The clocked
  regenerative circuits (the Schmitt trigger of the clock input, the kit's
  flip-flops, the StrongARM) need several iterations at each edge: the clock
  input buffer alone took 5.1 iterations a point at a 1 ns step and 2.14 at
  0.1 ns.
* A skipped period holds about 180 points: some 100 at the 1 ns step limit
  through the quiet parts of the period and about 36 around each clock edge.
* The time step control sets the figures. A looser truncation test
  (``trtol=20``) or charge tolerance (``chgtol=1e-13``) halved the time but
  moved the first packets, the ripple from 29 to 49 mV in the first case. Such
  options were not tried further.
* The machine load sets the CPU time of a run. The same 2 us run took 21.8 s
  alone, 21 to 23 s with four runs at once, 39 s with six and 61 s with eight
  on this machine's 8 virtual cores. The reference ``make test`` below ran
  eight simulations at once beside other work, and its model bench's
  transistor start-up at ff_hot took 522 s there against 85 s in the same
  run's fault stage, where little else ran.

The figures of the whole circuit in regulation also hang on single
comparator decisions. The comparator decides to a fraction of a millivolt at
its tap, while ngspice's default relative tolerance allows about 1 mV there,
so any change of the numerics moves some packets by a period. Changing only
the sparse-matrix solver moved the regulated minimum at tt by 6 mV.

Runs
----

Each row is one ``make test`` (or one ``signoff sim`` where it says so) on a
clean clone. The figures are compared row by row with the reference run by
scripts/compare_runs.tcl: rail levels within 3 mV, ripple within 10 %, times
within 1 %, stress, junction, blocking and So-margin figures within 10 mV,
start-up errors within one percentage point, currents within 2 %, the
comparator's kick within 10 %, and everything else exactly. The tables of
runs and the comparisons are in doc/results/ (cost_*.csv, compare_*.csv).

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 12 12 12

   * - Run
     - Change
     - Total CPU-s
     - Longest run
     - Figures moved
     - Taken
   * - Reference, commit c9157fd
     - none: signoff on all 8 cores, beside other simulations
     - 15,903
     - 1,398 (startup, ss_cold)
     - (reference)
     -
   * - 1, commit c1cbec1
     - signoff with half the cores (``-j 4``), one or two other runs beside it
     - 6,912
     - 760 (startup, ss_cold)
     - 0 of 89
     - yes
   * - 2, commit c1cbec1 with ``bypass=1 klu`` for every run
     - device bypass and the KLU solver everywhere (a ``signoff sim`` of the
       simulated benches at the three corners, 21 regulation runs)
     - 5,087
     - 468 (startup, ss_cold)
     - 9 of 77
     - no
   * - 3, commit f4fa086
     - as 1, the regulation window ends at 12 us, and bypass and KLU only in
       the benches whose figures stayed (core, comparator, nonoverlap,
       stress, model)
     - 6,103
     - 678 (startup, ss_cold)
     - 0 of 89
     - yes

Run 2 moved output_low at tt sample 1 by 12.6 mV, output_high at tt samples
1, 2 and 5 by 3.8 to 6.3 mV, function_corners at ff_hot by 6.4 mV, the ripple
at ff_hot by 13 %, So's margin at ff_hot by 30 mV, and the start-up peak at
ff_hot and ready's lowest rail at tt by 4 mV. Every other figure stayed
within its tolerance, those of the stress, model, core, comparator and
nonoverlap benches among them, which is why run 3 takes those options for
them alone.

The regulation window's end was chosen on the reference run's own rail
waveforms (the rail.txt that the bench writes), before any simulation: ending
at 12 us, with the last no-load window from 10.5 us, leaves the minimum,
maximum and ripple of all 19 runs exactly as they were, because none of them
lay in the last 2 us, and moves the mean by 0.8 mV at most. It still holds
both load levels and both steps. Ending at 11 us also held; at 10.6 us the
mean at 1.5 V moved by 3.8 mV.

Run 3 ended 103 s over the budget, and that figure is the best of the three.
Its regulation bench needed 12.6 % fewer time points than in run 1 (621,160
against 710,746) but took 3 % more CPU time, because the repairs below were
being simulated on the same machine while it ran. At run 1's CPU-seconds per
time point the regulation bench would have taken about 2,890 s and the whole
run about 5,590 s, which is an estimate from the two runs' counts, not a
measurement.

After the repairs
-----------------

The repairs of the design review (doc/design_review.rst, B1 and B5 to B9)
came after run 3 and were not held to the figures of the reference, since
they change the circuit. They add three whole-circuit runs a corner (the
clockstop and overload benches, ready judged at the startup bench's
tolerance) and remove the core bench's three runs from signoff/taibs.toml.
Above all, the controller grew from 9 kit cells to 26 (four flip-flops where
there were two, the gates of a 3-bit count, and six clock buffers from the
routed netlist), and every one of its devices is evaluated
at every Newton iteration of the whole circuit: a 2 us regulation run at tt
took 59 s with the new controller and 27 s with the old one in the same
circuit, and the repaired circuit has 3,150 equations against 2,250.

The CI run of the repaired design, ``bash .ci/run`` on a clean clone of
commit 423592b with an empty HOME on 2026-12-25, took 10,902 ngspice
CPU-seconds and 50.4 minutes, with little else on the machine (a tcltest run
of about a minute at its start) (doc/results/cost_ci.csv):

.. list-table::
   :header-rows: 1
   :widths: 40 10 15 15

   * - Bench
     - Runs
     - CPU-s
     - Longest run
   * - regulation
     - 19
     - 6,291
     - 540
   * - startup
     - 3
     - 2,450
     - 1,304
   * - stress
     - 3
     - 798
     - 319
   * - model
     - 18
     - 732
     - 301
   * - overload
     - 3
     - 296
     - 116
   * - clockstop
     - 3
     - 223
     - 102
   * - core (taibs_core.toml)
     - 3
     - 74
     - 40
   * - comparator
     - 1
     - 25
     - 25
   * - nonoverlap
     - 3
     - 6
     - 2
   * - fault no_dead_time (nonoverlap)
     - 3
     - 4
     - 2
   * - fault mux_pmos_narrow_ron (ron)
     - 3
     - 0
     - 0
   * - ron
     - 3
     - 0
     - 0
   * - fault mux_pmos_narrow_model (modelron)
     - 1
     - 0
     - 0
   * - modelron
     - 1
     - 0
     - 0
   * - thd
     - 1
     - 0
     - 0
   * - all
     - 68
     - 10,902
     - 1,304 (startup, ss_cold)

Its longest run, the start-up at ss_cold, took 1,304 s against the 900 s
of the budget.

The budget stays missed, and signoff/pending keeps it open with the best
figure of the three attempts. The means left are the ones that the
comparison rule turned down: device bypass and KLU in the regulation and
startup benches (run 2 moved 9 figures, all of them single-decision figures
of the regulation and start-up rails), or a controller with fewer devices.

The model's rail clamp
----------------------

The model bench's fit of the rail clamp adds one DC sweep of the clamp alone
at each corner, 0.008 CPU-seconds of analysis at tt (make bench BENCH=model
CORNER=tt with the change that added it), and the restart case is one more
Icarus run of the model, which is not an ngspice run and not in the count.

The CI run of that change (bash .ci/run on a clean clone of commit 93777cb,
2026-12-26) took 13,011 CPU-seconds and 58.1 minutes, its longest run the
start-up at ss_cold with 1,805 s. Every run that it shares with the CI run
of 423592b took the same accepted and rejected time points and the same
iterations a point (all 68 of them), and from 23 % fewer to 56 % more
CPU-seconds a run, 19 % more in all (the start-up at ss_cold 116,494
accepted points in both, 1,304 s then and 1,805 s now), so the rise is this
machine running slower during that run, not more simulation.
