Design review
=============

The plan was reviewed twice before and during the first cut, by working concrete
cases through it. Each finding below has the failing case in short, its severity,
the fix that the design carries (or why there is none) and the run or test that
covers it. A cover marked *pending* is listed in ``signoff/pending`` until the part
that runs it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the reservoirs at target, half of the first decisions after the null read
       below and precharge fires for a few cycles, so VREFP clean ramps about 15 mV
       through the warm-up.
     - serious
     - Precharge is armed only by a decision taken with the trim eight steps lower
       (about 22 mV under target), and the latch opens on the slice's own first above.
     - ``regulation`` rows at every corner and its ``precharge_on_ns``, which must be 0
   * - 2
     - Trim levels at (k - 15.5) steps leave half a step without mismatch, and a 2:1
       step spread over corners either eats the 2 mV residual or the 40 mV range.
     - serious
     - Levels at (k - 16) steps with code 16 at zero, step 2.6 to 3.2 mV at every
       corner, and the search lowers the threshold by half a step and keeps its result.
     - ``null`` offset rows (``make null``, outside CI); ``trim`` step, range and
       null-shift rows at every corner
   * - 3
     - "Result plus one" wraps from 31 to 0 at the end of the code.
     - serious
     - Gone with the fix of 2; the ends saturate.
     - Icarus search test with offsets of +/-39, +/-40 and +/-45 mV (``make logic``)
   * - 4
     - At ss_cold neither half of a regular transmission gate conducts at 0.9 V.
     - serious
     - VREFcm switches in load_select and the packet cell use pfet_01v8_lvt.
     - ``switches`` on-resistance rows at ss_cold; VREFcm error on ``regulation``
   * - 5
     - The PMOS comparator at 0.55 V has about 50 mV of overdrive at ss with a regular
       pfet pair and resolves in 5 to 20 ns.
     - serious
     - pfet_01v8_lvt input pair.
     - ``pairs`` operating point at ss_cold; ``resolve`` at ss_cold and ss_hot
   * - 6
     - Kickback is common mode in the null but differential in regulation, which leaves
       about 0.4 mV of offset that the null never sees.
     - minor
     - Matched input networks on both comparator inputs.
     - ``clean_mean_error`` on ``regulation``; ``null`` (``make null``) drives the sense
       input through a reservoir as in the slice
   * - 7
     - The dirty sawtooth makes a single-sample settling figure a coin toss.
     - serious
     - The model's settling figure is taken on 32-cycle means.
     - ``model_settling`` on the ``model`` bench at every corner
   * - 8
     - With C_P = C_M the VREFP and VREFN clean loops lock in step at tt, and the
       differential ripple depends on the start state.
     - serious
     - C_P = 10 fF and C_M = 12.5 fF in packet_cell.
     - ``packet`` charges; ``model_agreement`` on the ``agreement`` bench at tt
   * - 9
     - The CI budget was short by about 40%.
     - minor
     - 16 mismatch samples and the time of each signoff run printed by CI. The first
       cut still misses the budget: a whole-circuit run takes about 45 CPU minutes and a
       null sample about 10, so the null bench runs outside CI as ``make null``.
     - ``.ci/run``
   * - 10
     - VREFcm overshoots 110 to 121 mV at ff_cold with three cycles of release latency.
     - minor
     - The latch in the precharge cell opens on the slice's own first above, and the
       VREFcm resistor is 12.5 kOhm.
     - ``startup`` rows at every corner
   * - 11
     - Start-up at 4 MS/s overshoots by hundreds of mV, because the release latency is
       counted in periods.
     - serious
     - Start-up runs at 40 MS/s, and the clock may slow only after ready.
     - ``rates`` enters 4 MS/s after ready and prints ``ready_at_switch``
   * - 12
     - A null switch between the comparator pins would load the reference input with an
       empty 200 pF reservoir.
     - minor
     - null moves the sense input from the reservoir to the reference, break before make.
     - ``startup`` prints ``ref_droop_mv`` during the null

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - After a warm restart with an idle MDAC, VREFN dirty sits a few mV below target,
       is not armed and can only sink, so it never reads above and ready never comes.
     - serious
     - For a slice that is not armed, the above of the arming decision counts as its
       first.
     - Icarus warm-restart test (``make logic``)
   * - 14
     - With reset held and no clock, a precharge latch that powers up set charges the
       reservoirs to VDD, and VREFN clean then needs about 160 us to walk down.
     - serious
     - Reset drives null high without a clock and holds it through the search, and null
       clears every precharge latch.
     - Icarus reset test (``make logic``); ``precharge`` prints ``null_clear_ok``
   * - 15
     - Ready is reported at the start of the clean overshoot after precharge, up to
       40 mV high, and a user who slows the clock at ready misses 3 mV at 40 us.
     - serious
     - Ready also waits for VREFP clean, VREFN clean and VREFcm to read below after
       their first above.
     - Icarus ready test (``make logic``); ``startup`` and ``rates``
   * - 16
     - A trim DAC that unbalances the first stage has a step proportional to overdrive,
       so VREFcm gets about 1.1 mV steps and +/-17 mV of range.
     - serious
     - The comparator inputs are sampled onto MIM gate capacitors, and the trim DAC
       lifts MIM plates on one gate from VREFN to VREFP while the sampling switches
       are open, so the step is 0.7 V times a capacitor ratio and does not depend on
       overdrive or VDD.
     - ``trim`` rows at every corner, for comparator_nmos at 1.25 V and 0.9 V and
       comparator_pmos at 0.55 V

Third review
------------

The third review read the first cut's run logs, its measured run times and the plan for closing
the corners, and worked a lone comparator on a slow ramp in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - d_cosim cannot step Icarus back. A step that ngspice rejects after an input event
       reached Icarus logs a time reversal and voids the run (regulation at ss_cold,
       ss_hot and ff_cold and start-up at every corner of the first cut).
     - serious
     - The controller is synthesised by Yosys and simulated as native XSPICE gates and
       flops, whose events roll back with the analog step. No bench uses d_cosim.
     - every whole-circuit run ends without an ngspice error; gate netlist against RTL,
       cycle by cycle (``tests/test_control_gates.py``)
   * - 18
     - The start-up deck waited for ready, which comes only after each clean overshoot is
       walked back (after 3.5 us at tt), so its measure failed and voided the run.
     - serious
     - The deck ends at 2.5 us, once every reservoir has crossed and peaked, and the
       figure script fails if a reservoir still rises in the last 100 ns. Ready is timed
       on the model.
     - ``startup`` rows at every corner; ``model_ready`` on the ``model`` bench
   * - 19
     - The CPU total of CI fails a small machine: about 540 CPU minutes, 68 minutes on
       eight cores and far more on two.
     - serious
     - The start-up deck is shorter, the null sample is cut to 64 cycles with only the
       clock and reset as stimulus, and CI prints each run's time and the CPU total.
     - ``.ci/run``
   * - 20
     - A finer raw ramp in the null bench would grow a sample to about 125 cycles.
     - serious
     - The raw ramp stays at 4.5 mV a cycle and the residual ramp is 0.2 mV a cycle over
       +/-2.2 mV, both in one transient of 64 cycles.
     - ``offset_after_null`` and ``offset_before_null``, 16 samples at tt, ss_cold and
       ss_hot
   * - 21
     - Device probes such as @m...[vgs] fail once a cell is extracted, since its devices
       are renumbered and split into fingers.
     - serious
     - Benches read nets only; the pairs bench takes threshold and saturation voltage from
       a same-size kit device of its own.
     - ``pairs`` rows
   * - 22
     - A latch tail at minimum width slows the comparator by under 1 ns against an 8 ns
       limit, so it cannot be the planted slow comparator.
     - serious
     - The planted slip is chosen by an ss_cold resolve run that shows it past 8 ns, in the
       layout script and the schematic together.
     - comes with the drawn slice
   * - 23
     - The tt ripple moves by about 8% with the loops' start state, so a ripple check
       cannot judge a tolerance change.
     - minor
     - Tolerance changes are judged on packet charge, code-16 trip, DAC step and resolve
       time, each within 1%.
     - ``doc/design_notes.md``, simulator settings
   * - 24
     - Without mismatch all five searches follow one path and end at code 16, so a gate
       netlist with two slices swapped passes a nominal comparison.
     - minor
     - The gate-against-RTL deck gives the five slices offsets of +39, -40, +45, -12 and
       +3 mV and single wrong votes in different bits.
     - ``tests/test_control_gates.py``
   * - 25
     - At reltol=1e-3 with a 1 ns largest step a lone comparator on a 5.2 mV-a-cycle ramp
       decides at random, with decisions up to 11 ns late.
     - serious
     - trtol=1 in every bench, the cheapest setting whose trips stay within 0.1 mV of a
       reltol=1e-5, 20 ps reference at tt and ss_cold.
     - ``ramp`` reversals, zero for both types at every corner; ``search_reversals_mc_nmos``
       and ``search_reversals_mc_pmos`` in every ``offset_mc`` sample
   * - 26
     - Two mismatch samples of the null at ss_cold put three of ten raw offsets beyond the
       DAC's +/-43 mV, and a Monte Carlo of the comparators alone gave about 26 mV sigma for
       comparator_nmos and 35 mV for comparator_pmos (review runs on commit 8b41f7d). Most of it
       came from the minimum-size latch, referred through a first-stage gain of a few.
     - serious
     - An offset budget of 8 mV sigma for each type. comparator_nmos has an 8 x 0.5 um pair
       and a latch four times wider; comparator_pmos has a 16 x 0.5 um lvt pair behind a
       current-limiting tail and a larger latch.
     - ``offset_sigma_nmos`` and ``offset_sigma_pmos`` (``offset_mc``, tt and ss_cold);
       ``offset_after_null`` with 16 samples at tt, ss_cold and ss_hot
   * - 27
     - The trim DAC's plates take their charge from dach and return it to dacl, which are the
       input references, so five comparators at code 0 or 31 draw 13.3 to 17.4 uA from
       vrefp_in and return it into vrefn_in (``refcurrent`` in the CI run of d4b3db8).
     - serious
     - The plate drivers take the bulk of the charge from coarse rails tied to the dirty
       reservoirs and settle on the input references last, and at code 16 nothing in the
       DAC switches.
     - ``reference_current`` (``refcurrent``, codes 0, 16 and 31)
   * - 28
     - comparator_pmos trips about -0.7 mV from zero at code 16 without mismatch, and up to
       -3 mV at hot fast crossings, because its ready gate loads the two latch outputs
       unequally. The null holds its code while the supply drifts.
     - serious
     - A ready gate that loads both outputs alike moved it by 0.1 mV only. The cause was
       the sense-side DAC plates, which rest behind their drivers while the ref-side
       dummies sat on the rails, so the pair's lift at eval met two different dividers.
       The dummies now rest behind switches of the same size.
     - ``trip_code16`` (``trim``, every corner); ``trip_supply_shift`` (``supply``, the
       move between 1.62 V and 1.98 V at tt)
   * - 29
     - The ref pin, which is also dach or dacl, takes the plate and switch kick on 10 pF
       while the reservoir takes it on 50 pF or more, so the kick is 1.25 mV differential
       for comparator_nmos at VREFP (``kickback`` at tt, commit 65bdd58), and the null, which shorts the inputs, never sees it.
     - serious
     - Halved by the DAC rails of case 27, since the ref pin no longer carries the plate
       charge. The rest came from the sampling switches' channel charge, which half-width
       pin-side dummies of comparator_nmos now take.
     - ``kickback_difference`` (``kickback``); ``offset_after_null``
   * - 30
     - On a near-tie the comparator_pmos latch outputs fall together, ready (the OR of the two
       buffers) fires first, and the hold latch can still settle the other way. In the
       regulation run at ss_cold of the CI run of b726428 above flipped during a packet and a
       floating C_M plate went to -0.80 V.
     - serious
     - ready is taken from the hold latch, so each of its terms needs one buffer through and
       above already turned, and the comparator_pmos buffers switch well below the level at
       which its latch outputs hover on a tie. A decision after the clock has fallen starts no
       packet.
     - ``tie_hold_changes`` (``tie``, every corner); ``packet_nodes_regulation``
   * - 31
     - The study of simulator settings used nominal comparators. A mismatched comparator_nmos
       trips 1 to 2 mV off at reltol=1e-3 trtol=1 and alternates on a 1 mV ramp, which gave
       the reversals on the offset bench's old ramp and errors of 1 to 6.5 mV in the null's
       thresholds.
     - serious
     - offset_mc runs at reltol=1e-4. The null bench runs its residual search at reltol=1e-4
       and the null itself at reltol=1e-3 for its cost, and its row stays open.
     - ``search_reversals_mc_nmos`` (``offset_mc``); ``offset_after_null``
   * - 32
     - The rest switches of the dropped plates open at the rising edge while rest_high sits on
       dach, which pumps 3 to 7 fC a cycle into vrefp_in, 1.09 uA at ff_cold.
     - moderate
     - The rest rails sit on the coarse rails during the coarse part of the kick.
     - ``reference_current`` (``refcurrent``)

Fourth review
-------------

The fourth review read the built cells, the benches, the run logs and a run of ``.ci/run`` on a
clean clone of 0d92287 on another eight-core machine, tried the project as a new user would, and
ran the whole circuit with mismatch.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - ``signoff/okerep.toml`` took 910 CPU minutes on the other machine (null 323, regulation
       197, start-up 195, offset_mc 142), which no packing fits into CI's 120 minutes on eight
       cores, before the converged null, the model, the faults and the drawn slice join.
     - serious
     - offset_mc leaves CI and the offset rows take their figures from the null's own samples;
       the comparators are simplified (see the design notes, "Comparators"); the CPU of every
       bench is added up before a bench joins.
     - ``.ci/run`` prints each configuration's time and the CPU total; ``doc/cpu.md``
   * - 34
     - In a fresh clone ``make test`` stopped on "No module named pytest", because the python3
       on the PATH was not the one that ``.ci/run`` installs python3-pytest for.
     - minor
     - ``tests/run_pytest.sh`` takes the first Python that has pytest and installs Debian's
       python3-pytest (or PyPI's pytest) where none has.
     - ``.ci/run`` calls ``make test`` with an empty HOME
   * - 35
     - ``doc/results.md`` named an absolute build folder of the machine that ran CI.
     - minor
     - The generators write the run's name (its commit) in place of a path.
     - the first line of ``doc/results.md``, ``doc/offsets.md`` and ``doc/cpu.md``
   * - 36
     - Sharing the DAC's drive switches keeps about 40 of the 81 coarse-rail devices, because the
       rest-rail window holds the reference current and the ref-side dummies the code-16 trip.
       Kickback was judged at code 16 alone, where no DAC switch moves.
     - serious
     - Any comparator that keeps every comparator row is open; the design notes keep the
       transistor count and the run costs before and after. The kick difference is the worst
       over codes 8, 12, 16, 20 and 24.
     - every comparator row at every corner; ``kickback_difference``
   * - 37
     - A null sample holds three comparator_nmos and two comparator_pmos, so the mean of
       per-sample sigmas reads 0.89 and 0.80 of the true sigma, and the 8 mV row would pass a
       true 10 mV on comparator_pmos.
     - serious
     - Each null sample prints the mean square of its raw offsets for each type, an unbiased
       estimate of the variance, and the row holds its mean over the 16 samples (48 and 32
       draws) to 64 mV^2.
     - ``offset_sigma_nmos``, ``offset_sigma_pmos`` (``null``)
   * - 38
     - A fault aimed at model_settling reruns the whole model bench at every corner, with its
       .noise run and its long noisy run, and a .noise run under the global KLU option could
       void the binding figure.
     - minor
     - The model bench is kept short, and its .noise deck sets its own solver.
     - ``fault-packet-polarity`` in CI
   * - 39
     - The locked rows read ``logic.failures``, ``logic.unknown_outputs`` and ``flow.*``; benches
       named after the rows would leave the figures unprinted.
     - minor
     - One command bench named ``logic`` and one named ``flow``.
     - ``logic_bench``, ``logic_reset``, ``flow_violations``, ``flow_slack_slow``,
       ``flow_slack_fast``
   * - 40
     - The agreement bench runs a whole regulation deck at tt (about 33 CPU minutes) but was
       priced at 20 minutes with the model.
     - minor
     - It is priced at one regulation run plus the model.
     - ``doc/cpu.md``
   * - 41
     - In the same CI run each regulation run took 42 to 52 minutes against its 60-minute
       time-out, and each offset_mc run held 2.6 GB, so eight at once fill a 24 GiB machine.
     - serious
     - offset_mc leaves CI. Every run is kept under half of its time-out and under 2 GB.
     - ``doc/cpu.md``; the null runs hold about 0.85 GB
   * - 42
     - The whole circuit had never run with mismatch. Two fixed-seed samples at ss_cold at the
       project's settings put VREFP clean 3.1 mV and 1.0 mV below target.
     - serious
     - ``make regulation-mismatch`` runs four fixed-seed samples at ss_cold at reltol=1e-4, each
       nulling itself, and ``doc/regulation_mismatch.md`` records every sample.
     - ``doc/regulation_mismatch.md``
   * - 43
     - The documents gave the plates' excursion as that of every packet-cell node, though the
       kick-stack nodes go further, and the start-up overshoot without its supply already up.
     - minor
     - Both now name what their runs measure.
     - ``README.md``, ``doc/results.md``, ``doc/datasheet.md``
