Design failures
===============

Each entry records what failed, its cause and the fix, in the order met.

Logic and co-simulation
-----------------------

One output vector of 74 bits would not build
   vlnggen wrote ``VL_DATA(W,dout,73,0,3)``, five arguments to a four-argument macro, so the C++
   compile failed. Ports of 33 to 64 bits compile but come out wrong, because the glue code shifts
   an ``int``. The wrapper now has one input vector and three output vectors of 17 to 32 bits, a
   width class in which Verilator keeps the declared order, and ``make cosim`` checks the generated
   port order.

vlnggen names its library after the first ``.v`` argument
   With only ``.sv`` sources it wrote a hidden ``.so``, and ngspice exits 0 even when Verilator
   fails. The build runs in a clean folder, checks that the library exists and renames it.

Icarus refused constant selects in ``always`` processes
   Packed-array selects inside ``always_*`` blocks gave "sorry: constant selects". They were moved
   into continuous assignments.

Icarus reset saw no falling edge
   A reset that starts at 0 from its declaration gives no negative edge, so flip-flops stayed
   unknown until the first clock. The reset test asserts reset as a 1-to-0 edge at 1 ns, before any
   clock edge.

Loop gains
----------

The first gear ladder did not lock (model)
   With rungs of 200, 46 and 11 pgain codes over 4, 4 and 6 cycles and integral steps of 8, 4 and 2
   LSB, 1,414 of 8,364 model starts (phase -200 to 200 ps, integral -8 to +8 LSB, M = 5 to 8, K at
   0.7 to 1.3 of nominal) never locked within 200 cycles. Each rung's integral step left a frequency
   error larger than the next rung's proportional step: the tracking step of ±0.52 MHz each way is
   below one integral LSB of 0.60 MHz. In the first rung the start phase error also drove the
   integral the wrong way. The ladder became 160, 32 and 11 pgain codes over 3, 12 and 7 cycles with
   integral steps of 0, 1.5 and 0.5 LSB, and the model's worst lock over the same grid is 41 cycles
   at M = 5 and 6 and 36 at M = 7 and 8.

A tracking pgain base of 3 limit-cycled at M = 5 and 6 (model)
   With a tracking pgain of 2 the loop settled into a ±150 to 230 ps limit cycle with the code swinging
   ±5 LSB, 18.4 ps p-p of dither at M = 5. The proportional step was below one integral LSB. A base of
   4 (pgain 3, 3, 4, 4 for M = 5 to 8) keeps the model's dither at or below 9.2 ps at every M.

Ring and output buffer
----------------------

Ring latched
   Three stages wired output to like input are non-inverting, so the ring latched. The inputs of the
   first stage are crossed.

Saturated pairs under a one-VBE clamp
   A plain diode clamp let the swing reach about 0.8 V, with 0.85 V of base-collector forward bias,
   VCE near 0.07 V, and a frequency that rose less than in proportion to the current. The clamp
   transistor's base is now lifted 0.4 to 0.5 V by a VBE/R current through a matched rhigh, which
   holds the swing near 0.38 V differential and the forward bias at 0.47 V or less.

AC-coupled and level-shifted stages
   An AC-coupled stage had a high-pass corner at 0.4 ns and a bias that drifted with base current. A
   level-shifted stage reached VCE of 1.63 V, because its highest VCE is the shift plus half the swing
   plus VBE. Both were dropped for the direct-coupled stage with the lifted clamp.

Clamp lift collapsed
   A weak lift network (20 kΩ with a small bypass capacitor) fell to 0.2 V under the clamp's base
   current and the ramp's coupling. The lift now takes 50 µA through 8 kΩ with a 96 fF bypass and a
   matched sink that returns the current.

Common mode drifted
   A 1.7% dynamic imbalance between the pull-ups and the tail moved the common mode by 0.2 to 0.4 V
   with resistors alone, and pull-ups mirrored straight from the sum diode moved it 0.5 V over the
   range. The pull-ups carry 0.45 of the tail from a copy of the tail reference, and a small PMOS
   driven from the centre tap of two 40 kΩ resistors carries the rest.

Tail mirror not linear
   The tail was 4.36 times the sum current at the bottom of the range and 3.36 times at the top. The
   tail NMOS has L = 2 µm, the sum-side PMOS L = 1 µm, and an hv NMOS holds the reference PMOS at the
   same VSD as the sum diode.

Buffer tails too strong
   A weak-inversion reference diode gave about twice the intended buffer tail, and kick-back on iref
   modulated the tails by ±30%. The diode is 1 µm by 1 µm, the tails are sized from simulation, and
   the buffer output common mode sits at 1.8 V.

Output duty cycle 52.3%
   The buffer's load resistors differed (270 Ω and 400 Ω). Both are 270 Ω, giving 50.0%.

Closed loop on transistors
--------------------------

The loop's operating point did not converge
   With the bandgap in the loop, ngspice's operating point failed after gmin and source stepping,
   although the bandgap alone and the loop with the bandgap replaced by its output currents both
   converged in seconds. Replacing the divider chain by resistors also let it converge. The benches
   now solve the bandgap alone and hold its inner nodes at that solution with ``.ic`` while the
   transient's initial point is found (``chetrim/startup.py``). The hold is released at time zero.

The logic's outputs are zero at the operating point
   d_cosim starts every output at 0, so at the operating point the bias was disabled and every code
   was zero. The loop bench solves the operating point with the logic's outputs held at the presets
   by sources, starts the transient from every node voltage of that solution, and gives the logic an
   input event at 1 ps, after which its outputs hold the same presets.

Bandgap start-up from a supply ramp took about 200 ns
   The bandgap's amplifier runs on 5 µA into a 1.35 pF compensation capacitor. A supply ramp at the
   start of every run would have set the run time, so the loop and the block benches start from the
   operating point. Start-up belongs to the cold-start row of the model.

KLU ran out of memory
   With ``.option klu`` and initial conditions on every node, the transient stopped with "out of
   memory" at its first point. The loop runs with the default sparse solver.

A recovered singular matrix failed a bench
   The deck runner treated ngspice's warning of a singular matrix during gmin stepping as an error,
   although the operating point was then found. Only an aborted analysis fails a run now.

Bias chain
----------

The bandgap's operating point ended in NaN
   The npn13G2 thermal node broke under gmin stepping. The bandgap's eleven transistors run with
   ``selft=0``, since their self-heating at a few µA is under 0.1 K.

Newton found the bandgap off
   At -40 °C Newton settled in the state with both transistors nearly off (1.7 µA), which the start-up
   circuit then fought without converging. A ``.nodeset`` at the top of the range of the base node
   (0.75 V) makes Newton come from above.

gmin stepping left the bandgap 0.1 to 0.3% off
   This showed as a false +1.4 LSB of DNL at integral codes 384 and 512. Nodesets in the DACs let
   Newton converge directly, and the bias bench fails a point whose bandgap output moved by more than
   2e-4.

Proportional sinks 8% high and unequal between the bb states
   The reference sat at a VDS of 0.28 V and the sinks at about 0.42 V, so DIBL raised the sinks. The
   steered and companion arrays have unit-scaled shared cascodes.

Mean current of 101 nA in the proportional switch
   The two cascodes had different drain voltages. A half-copy replica device sits in the companion
   path, and the mean is now 1.8 nA at every pgain tried, against a bound of half a pgain LSB (27 nA).

Slow edges and a residual tail in the proportional switch
   5 µA followers slew-limited into about 35 fF, so the falling edge took 0.9 ns to cross mid-level.
   The followers run at 30 µA. Switching the replica with bb then disturbed the 320 fF companion mirror
   gate and left 1.5% of the step 0.9 ns after each edge. The replica gate is now static, driven by a
   narrow follower of its own.

The proportional switch took 20 to 100 ns to settle after a gear shift
   In the first loop runs at tt the first rung's proportional step had no effect on the phase for
   three cycles, and the integral code then overshot its lock value by 2 to 3 LSB. A bench of the
   switch alone with sum held at 1.4 V showed why: with pgain at 0 its cascode and tail nodes floated
   up and the companion mirror's gate rose to vdda, so after pgain stepped to 160 the steered current
   arrived after about 20 ns and the companion source after about 40 ns, with a mean error of
   +2.7 µA in between. At the later shifts the companion's tiny currents left a mean error of
   -300 to -400 nA for over 100 ns. An always-on pgain LSB now holds the cascode and tail (with its
   half-LSB partner in the companion path, so the mean stays at zero and every pgain is one code
   higher in effect), and a standing 4 µA runs through the companion mirror and is taken back out of
   sum. The static mean is 7.5 nA at the worst pgain (bias bench), and the mean error after a shift
   falls to about -200 nA at once and under -50 nA within 60 ns. The tail and cascode still take tens
   of ns to reach the new step after a shift.

Divider chain
-------------

Slow input edges divided by 1.37
   A 250 mV sine at 0.5 GHz was divided by 1.37 instead of 4, because both latches were half open
   during the slow crossings and the loop toggled twice. A limiter with a gain of about 6 now drives
   the first divide-by-2.

Time step too small at low input frequencies
   Runs at 0.5 to 1 GHz stopped with a maximum step of 10 to 40 ps. The divider bench caps the step at
   5 ps.

Tail currents 24% high
   5 µm tail fingers against a 2 µm reference diode gave a narrow-width error. Every mirror uses 2 µm
   fingers.

First converter too slow, then over the VCE limit
   A 0.3 V swing into small inverters stuck at 3 GHz, and the cross-coupled pair held the state. An
   emitter-follower level shift then put 1.72 V across the gain pair. The converter is an AC-coupled
   gain stage biased 0.5 V below vdda with a series resistor on each tail, followed by larger
   inverters. The limiter had the same 1.78 V excess and the same fix.

First TSPC counter too slow
   A loadable down counter with two logic levels divided by 6 instead of 8 at 10 GHz input. A shift
   register of four TSPC flip-flops with the feedback merged into one complex gate replaced it. Every
   ratio recovers from any state within three clocks (found by enumerating the states, not
   simulated).

Node-name clash in the TSPC divider
   The ratio enables shared names with flip-flop inner nodes, so the third flip-flop never captured
   for M = 5 to 7. The enables were renamed.

A diode-connected npn13G2 from vdda stalled the operating point
   It was replaced by a resistor drop, and every divider block carries a complete ``.nodeset`` list.

Detector
--------

Static phase error of -11 ps in the first cut
   The CML master needs its data about 20 ps before the clock, and only the follower delayed the
   clock. The master is faster (1 kΩ, 300 µA) and a 3 fF trim on the reference stage's outputs delays
   the clock by the remaining setup time.

Mismatch σ of 4.6 ps
   Inverter delay spread in the complementary drive, npn cascode capacitance, and the slave's data
   pair kicking charge onto the master's outputs at the decision all added up. The input stages became
   single-ended lv NMOS pairs against one shared threshold, with hv cascodes, wider loads, 2.5 µA
   bleeds on idle latch emitters and the faster master. σ is now 2.6 to 2.8 ps over 30 samples.

Operating point NaN and failed Newton steps
   The npn13G2 self-heating node stalled the solution, idle cascode sources floated, and level-shift
   followers with their collectors on vcas made the solution unstable. The detector's npn13G2 run
   with ``selft=0`` (the offset moved by 0.03 ps), 2.5 µA keep-alive sinks hold the cascode sources,
   and the second level shift is a diode.

Tail current in the knee
   With the input threshold at 0.7·vddd the tail sat at 0.27 V. The threshold is 0.75·vddd.

Mismatch samples failed at the operating point
   19 of 30 samples failed in the bench's operating point, because the bandgap reached its solution
   only through ngspice's transient operating point. The detector bench brings the fixture up from
   rest over 2 µs once and uses every settled node voltage as a ``.nodeset`` for its later runs.
