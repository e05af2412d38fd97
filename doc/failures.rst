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

The bias collapsed at the start of the closed-loop run
   The logic's reset acts on the falling edge of rst_n, and the bench held rst_n low from time zero,
   so the logic reset only at the first reference edge. Until then en and tc sat at 0 V (the .ic
   lines cannot hold lines driven by bridges), the bandgap went into power-down for 0.5 to 6 ns, and
   its bias took hundreds of ns to recover (ring from 3.236 to 3.107 GHz over 100 ns at tt, and a
   full collapse with a 6 ns low). rst_n now falls 1 ps after the operating point, the straps are
   static, and en and tc come through a bridge with 1 ps edges. With the logic held in reset the
   ring holds within 0.13% and the supply current within 0.8% from 5 to 100 ns.

The closed loop costs 45 s of CPU a reference cycle
   The steering DACs' drivers and the band-search counter made the whole loop about 1.7 times as
   costly a cycle as the first loop, so a 50-cycle lock run with its probe passes the 30 minutes that
   the specification allows a single run. The bench projects the run's CPU from its probe and stops
   there; the two-run form is to follow.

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

Calibration logic
-----------------

The gear ladder left the integral offset to tracking (model)
   Rung 1 at pgain 32, ending after two reversals, had barely moved the integral code at its
   first reversal, so an eight-LSB preset offset was left to tracking and lock from the presets took
   54 cycles at tt with M = 5. Rung 1 now runs at pgain 24 and three LSB a cycle until six
   reversals, and rung 2 at pgain 8. The worst lock from the four starts fell to 33 cycles.

Restart fan-out on the half-cycle path
   The detector decision, taken on the falling reference edge, fed the loss-of-lock rules and the
   restart's wide fan-out within half a cycle (-6.3 ns unbuffered at the slow library in a rough
   timing run). A loss or a lock timeout now acts one edge after it is found.

Strap reset values
   Registers reset from strap inputs would need an asynchronous load. Each preset field reads its
   strap until it is first written.

Band-search counter
-------------------

Counter bit 0 toggled once and stuck
   Keepers of 0.3/0.4 µm held the slave node at 0.47 V against the pass gate. They are now
   0.15/1 µm.

A clear did not take
   The clear acted through gates after the storage nodes, so a keeper had to be overpowered within a
   0.5 ns pulse, and one window read 14 for 13 edges. The clear now pulls the master node low and the
   slave node high directly.

The counter's power-up state sat between the rails at slow
   Bit 10 started at 0.86 V. The counter is cleared before its first window, as the logic does.

Steering DACs
-------------

A switch pair straight on the sink moved with vddd
   A 47 nA sink of L = 8 µm in weak inversion changes 3% per 100 mV of drain voltage, so the
   switches' source followed the gate drive. A cascode under the pair, biased from a replica, holds
   the sink's drain.

Both switches off at the crossing
   The line drove one gate and a single inverter the other, so both sides were briefly off: -9 LSB
   at 511/512. The gates are driven make-before-break by cross-coupled NAND2 gates.

One cascode per cell shifted the sinks
   A single wide cascode moved the sinks' drain voltage through the narrow-width effect, giving
   +2.4 LSB of DNL at every thermometer carry, and one per unit left 1 ns tails. One unit cascode per
   four units serves.

Dump node far from the summing node
   With the dump node at vdda, the drains of the pair differed by 0.2 to 0.6 V, and drain-induced
   threshold shift moved the cascode node at every edge (-1.4 LSB mean error at 1791/1792). A
   diode-connected dump with a 40 µA standing current halved it. The rest is still open (row
   dac_alternation).

The alternation error's zero lies below the summing node, and moves with the corner
   A second attempt found that the mean error of alternating codes is zero with the dump node about
   0.12 V below the summing node at tt, not at equal voltages, and that the centre of the error over
   the codes moves from -0.62 LSB at slow to +0.16 LSB at fast. A smaller dump diode that centred tt
   took fast from 0.47 to 0.84 LSB, and narrower switches, which settled carries in 2.6 to 2.8 ns
   instead of 3.3 ns, cost cascode or sink headroom and moved the thermometer cells' static currents
   by 0.07 LSB each. A decoupling capacitor on the cascode bias slowed the bench's settling. The landed
   cells stand; the rows need a dump node that follows the summing node with a set offset.

Trapezoidal integration rang on the ammeter
   The DAC bench's current read back rang for tens of ns after each edge under trap. Its decks use
   gear.

Skewed inverters instead of the NAND latch settled carries late
   Each switch gate was driven by one inverter, from the line inverter or the pass gate, with a
   strong pull-up and a weak pull-down, so that the gates cross near 1 V (8 MOS a cell instead of 12,
   760 instead of 820 MOS in a dac deck). With pull-downs of 0.15 µm the dac bench at tt gave 0.21 LSB
   at the thermometer carries against at most 0.017 LSB, and carries settled in 2.12 ns against
   1.42 ns, as the current after a thermometer step decayed with about 0.4 ns instead of 0.2 ns.
   Pull-ups of 1.75 µm and pull-downs of 0.45 µm in the thermometer cells, with pull-ups of 1.2 and
   0.6 µm in the binary cells, brought the error to 0.046 LSB, but carries still settled in 1.45 to
   1.64 ns, longer with more thermometer cells on. Near 1.5 ns the tail lies at the edge of the
   quarter-LSB band, and it moved by up to 0.4 ns, in either direction, with the driver widths. At
   slow the same drive gave 0.21 LSB (0.061 with the latch) and 2.81 ns (3.16 ns), at fast 0.089 LSB
   and 1.17 ns (0.10 LSB and 1.17 ns). The NAND latch stays.

A NAND latch without its cross-coupled PMOS settled late too
   Removing only XM*f and XM*n (10 MOS a cell) gave 0.17 LSB at 255/256 and 1.9 to 2.0 ns of
   settling in a copy of the bench's first deck. NAND latches in the thermometer cells with skewed
   inverters in the binary cells settled in 2.2 ns, and a single PMOS as pass gate gave errors of
   9 to 21 LSB.

Bias chain
----------

The TC array could not null the ring
   The codes spanned -1979 to -468 ppm/K against the roughly +200 ppm/K that the ring needs at fixed
   codes. The PTAT resistor moved to the emitters of the ×8 device with rhigh segments switched to
   ground, and R_A was lengthened, for -402 to +790 ppm/K at tt.

All-rhigh PTAT share bowed the drift at fast
   A PTAT current through rhigh alone gave 1.41% drift at fast with both ends high. The fixed part of
   R_T is split between rhigh and rppd.

Newton failed away from 27 °C
   The bandgap's operating point failed at scattered temperatures at every corner. It is now solved
   at 27 °C first, with a transient operating point where Newton fails, and walked to other
   temperatures in steps of at most 10 K at reltol 1e-6.

Two runs in one folder read a half-written .spiceinit
   Two ngspice processes that start in one folder can read the kit's .spiceinit while the other
   writes it ("Unknown model type psp103va"). The drift bench gives each run its own folder, and the
   ring bench at tt stopped on it in a sign-off run. The deck runner now writes the copy under a
   private name and renames it into place, and leaves an equal copy alone.

A filter capacitor on the bypassed gate line slowed the bias start
   With the output gates on the filter node and the bypass switch tying that node to vg, the core had
   to charge 4.5 pF at start-up. Through a 3.6 kOhm bypass the unit current overshot by 160% and rang at
   about 1 MHz, and through smaller bypasses that the loop tolerated the outputs lagged vg, so they
   reached 1% of their final value 1.0 to 1.35 µs after the supply ramp at tt and 1.55 µs at slow,
   against 0.6 and 0.97 µs before. The loop itself kept 54° of phase margin with 6 pF behind 3 kOhm on
   vg, so the charge was the cause. The capacitor now has a node of its own (vc), precharged by a copy
   of the core's second stage that loads neither vg nor the outputs, and it joins the output gates only
   after the bias is up.

Charge left on the filter node stayed for tens of microseconds
   The filter bleeds charge on vgf only with its own time constant (36 µs now), and 1 mV there is 1%
   of every output current. Early sequences left 0.2 to 10 mV: a bypass with its well at vdda opened
   through body effect before the core had settled, the bypass opened while the join switch's gate was
   still moving and coupling through its channel, and a fast release edge injected its channel charge.
   A precharge switch with its well on vc forward-biased its source junction once the copy's drain rose
   to vdda and pulled vc 200 mV up. The switches' wells now sit at the node they connect or at vdda,
   every edge that reaches vgf is a slow ramp, and the bypass opens last, about 5 µs after the join.
   After a start from a supply ramp the outputs stay within 0.1% of their final value from 1.3 µs on at
   tt and 1.6 µs on at slow.

Proportional switch
-------------------

Gate feedthrough set the proportional charge delay
   The level-shifted bb edge pushed about 1 fC into the summing node through the steering device's
   overlap capacitance, a third of the step's charge at tracking pgain. The step's half-value came
   1.45 ns after the edge but its charge-equivalent delay was 5.4 ns, which raised the model's
   dither at M = 5 to 13.6 ps. A cross-coupled dummy device on the other phase cancels the charge,
   and the pair is half as wide: 0.53 ns at tt.

The tail voltage differed between the two states
   The dump device's drain at vdda had 1 V more drain voltage than the steering device's at the
   summing node, so the tail sat 18 mV apart in the two states and its charge came out of the step
   over about 3 ns. The dump goes through a diode-connected hv device that holds it near the summing
   node.

Output buffer
-------------

Swing of 261 mV at slow
   The tail was mirrored from the TC-trimmed unit current, so it fell with wcs resistors and heat.
   The buffer has its own VBE/R plus ΔVBE/R reference (about +300 ppm/K), a 144-finger tail and six
   emitters a side: 319 mV at slow with TC 0.

Duty error from one npn13G2 instance
   The kit draws one 10% area mismatch for each npn13G2 instance whatever its Nx, so a single Nx = 6
   device a side shifted the duty by up to 2.4%. Each side is six Nx = 1 instances.

Duty spread from the ring's single instances
   At slow the 3σ duty range over 20 samples was 47.53 to 53.13%. Each device offset by one sigma
   of its own mismatch at fixed codes, one at a time, showed the spread coming from the ring: the
   output buffer pair (±0.47% each), the stage pairs (0.17 to 0.27% each) and the clamp lift
   resistors (0.19 to 0.24% each). An offset in a buffer counts twice as much as one inside the
   ring, where it moves only one edge of the next stage. Every pair and clamp device is now two
   Nx = 1 instances, each ring buffer has three a side, and the lift resistors are 2 µm by
   11.17 µm. The added buffer capacitance slowed the ring by 7% at fixed codes, so the slew
   capacitors went to 4.62 µm square, which restored the frequency and the ring's power. The 3σ
   range at slow is now 48.35 to 51.85%.

Fast samples failed the bench's time-step check
   The time step came from a fixed gain guess that fast samples exceeded. Each run's step comes from
   an upper bound of its frequency.

Characterisation and model
--------------------------

Preset runs started far off in the model
   The plant began at TM 0 while the landed coarse DAC took 30 ns to settle, longer than the closing
   state, so a preset start jumped by more than half a period. A preset start begins with its codes
   acting.

The detector fixture did not converge at slow
   gmin stepping, source stepping and the transient operating point all failed in the flip-point
   search at slow, on the whole fixture with a free bandgap at 110 °C. The search and the
   proportional step run start from the fixture's own power-up state, with the bandgap's nodes held.

The ring ran about 1.2% fast from the lone bandgap's hold
   The bandgap solved alone with its outputs at a default level is a few mV off at its output
   cascodes, and the bias drifted for tens of ns after its release. The characterisation solves the
   hold at the levels that the chain gives the outputs, reads the ring from 10 ns, and prints the
   drift between the halves of its window. The ring bench still uses the lone hold.

Every DAC point in the characterisation fell back on gmin stepping
   Operating points from nodesets took 14 minutes at slow. Each point is a short transient with the
   bandgap held.

The bias bench failed at slow and fast
   Each DAC point was solved from the blocks' own guesses, which fails away from 27 °C. Every deck
   starts from the bandgap's solution, the TC slopes come from the bandgap alone at each code and
   temperature, and a dc sweep of the code lines is tried before fresh points, with the unit current
   checked at every point because a sweep point can fall back to a wrong bandgap state.

The integral DAC's operating points were not solved at slow
   At 110 °C Newton fails on every deck that holds npn13G2, even from the bandgap's own solution; a
   lone npn13G2 under a resistor fails at 100 and 110 °C and converges at 97 and 103 °C. Each point
   then fell back on gmin stepping, source stepping or a transient operating point, which left the
   free bandgap at 9.153 to 9.169 µA against 9.1595 µA, and the unit-current check stopped the run.
   Each point solved on its own is now the start of a 2 ps transient with the bandgap's core held
   at its own solution by .ic lines. The nodes between the output mirrors and their cascodes stay
   free, because holding them fixes each output at its lone-solution level, 0.1% off into a diode
   load. The bench solves at tt, slow and fast (316 s of CPU at slow).

The DAC points of the characterisation took ten times as long at slow
   The dac_dc deck took 256.8 s at slow against 23 to 24 s at tt and fast. At 110 °C plain Newton
   fails on npn13G2 at every point, and with itl1=1000 each of the ten points ran its 1000
   iterations before dynamic gmin stepping found the point. At 100 °C and above the deck now sets
   noopiter, so each point starts in gmin stepping. The same deck at slow gave the same ten rows to
   every printed digit in 88.7 s.

.noise aborted with "ac input not found"
   The noise decks need a source with an AC value. A dedicated source that drives nothing serves.

Operating points after .noise failed
   The npn13G2 thermal node went to NaN. Each bias point gets its own settling transient and a
   nodeset of every node but the thermal ones, in its own session.

Same-sign charge kicks bunched the impulse-sensitivity phases
   The kicks alternate in sign and come in a seeded random phase order.

The whole loop's operating point failed at the fast corner
   Dynamic and true gmin stepping, source stepping and the transient operating point all stopped at
   the ring's VBE reference (XQR) at -40 °C. A shunt of 1e12 Ω on every node (``rshunt``), 1.4 pA at
   the summing node against an LSB of 54 nA there, lets the operating point converge.

Lock in track mode took up to 21 cycles (model)
   Started ±10 ps from zero phase, the loop settles at the detector's offset (6.1 ps at slow) rather
   than at zero and flagged lock only after 14 to 21 cycles. Started within ±5 ps of the offset it
   locks at the 8-cycle window at every corner and M, so the logic bench's track-mode cases and the
   transistor runs started in lock place their first edge at the measured offset.

Alternating codes lost charge through steering skew as well as DIBL
   Besides the DIBL term from dump and sum at different voltages, the pass-gate copy of each line
   reached the dump-side gate 20 to 28 ps before the inverter copy reached the sum-side gate, so
   steering to dump came 14 to 24 ps earlier than steering back, and sum lost I·Δt every period
   (about 0.3 LSB per 10 ps at 50 MHz). Swapping the switch drains flipped the error's sign. A
   follower that holds dump at sum and a line inverter sized to match the two instants give ±0.15
   LSB at 1791/1792 in scratch decks; the block is unchanged until the bench confirms it.

Carry tails came from the cascode gate, the switching node and the summing node
   A carry kicks the shared cascode gate by 6 mV and every cell's sink node returns through sum.
   The switching cell's own node swings +60/-25 mV, because its gates cross below vddd and one
   overshoots it, and recovers with 0.2 to 0.4 ns. At slow the ring input's 0.75 ns recovery shows
   through the DAC's capacitance on sum. A cascode-gate capacitor helps at one corner and hurts at
   the other, so row dac_settling stays open.

The proportional switch lags a pgain change
   In the loop's settling run the ring's offset after pgain 0 to 160 with bb low was +7 MHz for
   3 ns, -11 MHz after 10 ns and -23.7 MHz after 50 ns, against a step of -29.8 MHz. Each pgain cell
   is switched at the source of its long sink, so a cell that turns on draws channel charge from the
   shared reference gate, which recovers only through the reference current, as the first integral
   DAC did. Every gear shift disturbs the phase for several cycles, and the loop's lock and its
   agreement with the model (rows lock_held, model_peak_error, model_settling) miss. The pgain cells
   were then steered (an attempt since taken back, see "The steered switch left the loop without
   lock"): each sink stays on and a pair sends it to the cascode or to a dump cascode, with
   the dump side's gate at a replica level about 0.1 V above an off cell's VGS. In the prop bench's
   gear run at slow (bb held, pgain 0, 160, 24, 8, 4, each 30 ns) the charge delay of the step to 160
   fell from 19.3 to 7.2 ns and that of the step to 24 from 24.6 to 4.0 ns.

Gear shifts still slew the tail and wait on the companion mirror
   With the steered cells (since taken back), after steering the step to 160 still takes about 14 ns to rise and the step down to 24 undershoots
   and recovers over some 20 ns (prop bench, gear run at slow, probed). At pgain 0 the tail carries only
   the always-on 54 nA, so the cascode and pair sit near subthreshold, and on the step the sinks must
   first pull nsk and ntail down by about 0.2 V across some 400 fF of switch and sink-drain
   capacitance, about 10 ns at 8.6 uA. The companion mirror's gate (two 8/4 um PMOS at 4 to 9 uA)
   settles with a time constant near 6 ns. Row prop_gear_settling stays open: a regulated cascode that
   holds nsk, cascodes on the cell sinks that keep their drains off nsk, and a faster companion mirror
   are the candidates.

A settling run stalled on a near-tie at the detector
   With the trapezoidal method the settling run stopped in tracking with "timestep too small" at the
   detector's output, where the divided and reference edges met within a picosecond. The settling
   deck integrates with Gear's method.

The model's start phase missed the circuit's by hundreds of ps
   The sampled plant ran at TM 0 until the presets acted after the coarse DAC's settling, so a
   reference step before the first rung moved the phase by only a third of its length and five
   refinements were not enough. The plant now starts with the presets acting, as the circuit does
   from its operating point.

Alternating codes still lost up to 1.2 LSB on the bench
   The dump diode left dump 0.12 to 0.14 V away from sum at codes 1791 and 255, and the steps
   to sum came later than the steps to dump. A follower (XMf1 to XMf4 driving XMdp, with a 150 fF
   Miller capacitor) holds dump within a few mV of sum, and a line inverter NMOS of 0.45 µm with a
   pass gate of L = 0.18 µm brings the two steering instants together. The dac bench gives 0.057,
   0.061 and 0.10 LSB at tt, slow and fast. The follower slews for several ns after a step of a
   thousand codes, which raises the spread of repeated static codes at slow from 0.018 to 0.11 LSB.

Carry tails from the cascode bias and the switch gates
   A carry kicked vbc through the replica diode's high impedance, and the gate charge of the 24 µm
   switches reached sum, whose recovery through the ring input showed through the DAC's own
   capacitance there. vbc now has 2 pF and eight times the bias current (XMb3 to XMb5), and the
   switches are a third of their width, which leaves the cascodes about 0.10 V at slow. Carries
   settle in 1.42 ns at tt and 1.17 ns at fast, but in 3.16 ns at slow, where the switching cell's
   nodes and the summing node recover with about 0.8 and 1 ns. In scratch decks, halving the
   cascodes' gate capacitance, doubling the nand pull-downs or an ideal dump node left slow at 2.6 to
   3.3 ns, so row dac_settling stays open at slow. The worst DNL is now -0.12, -0.14 and -0.11 LSB at
   tt, slow and fast, against -0.075 LSB before.

The steered switch's static mean rose with pgain at slow
   (The steered cells were since taken back.) With the pgain cells steered, the bias bench's static mean (half the sum of the up and down
   currents into a summing node held at 1.4 V) reached 37.0 nA at tt with XMkrs a whole unit (27 nA)
   above the 4 uA that the companion mirror gives back, and with half a unit still 27.2 nA at tt and
   56.5 nA at slow at pgain 255, against 27 nA; at pgain 3 it was 15.7 and 17.6 nA. Zero-volt sources
   in a copy of the bench's slow deck showed the cause of the rise: the replica follower XMlr ran its 2 uA at twice XMlp's density,
   so the replica tail sat 15 mV under ntail and the companion sinks drew 0.33% less than half the
   steered tail at pgain 255. XMkrs is at 148 units with a half unit of twice the length beside it,
   and XMlr is 0.45 um wide. At 0.6 um the static mean was at most 18.5, 19.3 and 14.8 nA at tt,
   slow and fast, but the switching mean (prop bench) fell to -38.6 nA at slow at pgain 255: there the
   switching mean sits 20 nA below the static one at pgain 3 and 45 nA below it at pgain 255, the
   charge that each bb edge moves on the tail. At 0.45 um the bias bench gives at most 21.8, 23.2 and
   16.7 nA at tt, slow and fast (`make check-bias`) and the prop bench 9.3 and 20.0 nA at tt and slow.

The transistor run in lock at slow stopped at 20.85 ns
   With the steered proportional switch the ten-cycle transistor run at slow, started in lock,
   stopped with a timestep too small on the ring's npn13G2 xqc1a1 at 20.85 ns, with the trapezoidal
   method, with Gear's method, with half the time step and with itl4=100 and gmin=1e-11 in copies of
   the deck; a fixed instant under every setting points at an event in the deck rather than at the
   integration. Its cause was not found. With the landed switch back (below) the run at slow goes
   through (1.276 V highest VCE, no wrong count; `signoff sim` loop at slow).

The steered switch left the loop without lock at tt and slow
   In a sign-off run with the steered pgain cells the settling run did not lock within its 50
   reference cycles at tt and slow. The loop bench then printed lock_cycles = 51 in place of the
   missing figure and stopped with an error, so every row of the bench failed as not measured, power
   among them, and the 51 was read as a count of cycles. The bench now leaves out a figure it has not
   measured and prints the rest. A probe of the prop bench's gear run shows why the ladder disturbs the
   loop with either switch: with the landed switch a change to pgain 160 pulls the shared reference gate
   iref down 15 mV, which moves the cascode bias vcp by 100 mV, and the sum current takes over 28 ns to
   settle; with the steered cells iref stays put but the tail and the companion mirror slew, the step to
   160 overshoots to 7 uA and the steps to 8 and 4 drift by a few nA for 25 ns. In copies of the gear
   deck at tt a companion mirror of a quarter of the gate area, 1 pF on vcp and vbs, four times the
   standing current and two of these together left the gear settling at 27.6 to 27.8 ns. The landed
   switch is back: with the steering integral DAC it locks in 30, 45 and 30 cycles at tt, slow and fast
   (`signoff sim` loop), against no lock in 50 at tt and slow with the steered cells.

Operating points failed at slow in the detector bench and at tt in the frozen ring
   In the previous release's sign-off run, with the steered switch, the detector bench's clock decks
   at slow (110 °C) failed their operating point and their first time point, from the power-up's nodesets and from its final state alike, and
   so did the jitter estimate's frozen-ring settling deck at tt. The detector decks had a shunt of
   1e9 Ω on every node, 1 nA/V against the switch's tens of nA; at 1e12 Ω both converge in copies of the decks and in this release's sign-off run, and the
   frozen-ring deck takes the same 1e12 Ω shunt as the loop decks.

The loop bench's two runs raced on their decks
   The settling run and the transistor run started in lock now run side by side, each with one ngspice
   at a time. Both solved their operating points in the same folder under the same deck names, and at
   slow one read the other's op.txt (a missing ring node). The settling run writes its decks in a
   folder of its own.

CI ran past its time
   A sign-off run of the previous release took over 7200 s on the CI machine (6049 s in the spec
   check). The loop bench runs its two transistor runs side by side and the open loop's fit runs
   together, the characterisation runs four decks at a time, the output buffer's mismatch samples
   settle 2.5 ns instead of 5 (the duty moves 0.02% from 2.5 ns on, tt sample 1), the detector's search
   takes ten steps (0.1 ps over the span) instead of twelve, and `make check-bias` runs beside the
   sign-off in `.ci/run`.

A late bias start-up stopped the model bench
   With the bandgap's start-up kick drawn too weak (planted fault bandgap_weak_kick), the model bench
   ended in an error during the characterisation instead of giving a long cold start. Three runs were
   timed for a bias that starts within a microsecond. The bandgap's transient operating point in
   ``chetrim/startup.py`` (4 us at a 10 ns step) ended with its time step too small at tt and with the
   start-up circuit still on at slow. The bias start-up run stopped at 3 us with the unit current still
   below half its 10 uA at both corners, and the detector fixture's power-up ran a fixed 2 us. The
   transient operating point is now repeated once for 40 us at a 2 ns step, the bias start-up run is
   repeated to 30 us when the unit current at 3 us is below 5 uA or not settled, and the detector's
   power-up runs for at least twice the measured bias start-up. None of this changes a run of the
   design as drawn, whose bias settles in 0.51, 0.88 and 0.44 us at tt, slow and fast. With the fault
   the bias settles in 3.54, 6.70 and 2.25 us, and the model's cold start is 11.53, 11.58 and 11.49 us
   against the limit of 10 us (`signoff sim` model at each corner on a patched copy).

KLU lost the output buffer's operating point at slow
   With ``.options klu`` on every deck without a noise analysis, the output buffer bench at slow
   (110 °C) stopped at its first TC 31 run (TM 205, integral 1044): dynamic and true gmin stepping,
   source stepping and the transient operating point all failed. The same deck on Sparse 1.3
   converges in dynamic gmin stepping. A deck that fails on KLU now runs again on Sparse, and the
   KLU log stays beside it as ``NAME_klu.log``.

The in-lock operating point kept the detector's latch on the master's side
   The whole loop's operating point is solved with gmin stepping, which drops a nodeset, so the
   nodeset of bb_p, bb_n and bb left the slave latch where the standing current of its data pair
   puts it: on the side of the master, which follows the held divided clock (bb = 1). The first
   `signoff sim` loop run at tt asked for bb = 0 and stopped at the check of the solved state
   (bb_p - bb_n = +0.429 V). A current of 10 uA across the outputs, in the operating point deck only,
   tips the latch (-0.478 V in a copy of that deck) and is gone in the transient.

The in-lock runs still start away from the loop's lock point
   With every proportional line held from the operating point, the summing-node current of the runs
   started in lock is close to its later level from the first cycle: in the `signoff sim` loop and
   dither runs at tt, the first cycle lies 0.5 to 3.7 nA from every later cycle at the same detector state once the code
   difference is taken out at the characterised 47.55 nA a code. The check at equal code still finds
   no match, because both runs leave their start. The detector's decision in the whole loop changes
   sides near -7.5 ps of measured phase error (the settling run dithers near -11 ps), against the
   0.75 ps of the detector's own bench, and the probe's lock code (1162.03, measured at code 1032 and
   carried 130 codes by the open loop's slope) lies 2.2 to 2.4 codes below the code at which the
   loop sits (1164.46 in the loop run, 1162 + 2.16 in the dither run). Each run therefore slews for
   six cycles with bb = 1 before it dithers, which is the drop that row lock_held counts. A start at
   the loop's own decision point and a second probe at the run's code would remove both.

The probe carried a one-code slope over 118 codes
   In the sign-off run at tt the open loop's secant on the integral code ended on a step from code 1032
   to 1033, whose 0.357 MHz carries that code's DNL (0.324 MHz a code in the run before, 0.33 MHz from
   the runs 48 codes either side). The probe carries the slope from the open loop's lock code to the
   whole loop's, 118 codes, so the transistor run and the dither run started at code 1150 where the
   loop sits at 1164: the dither window read 100.2 ps and nine of nine corrections went against the
   decision. The fix is a line through every open-loop run within 48 codes, which both benches then
   make. It was taken back before one release, since no sign-off run had made it, and is back in
   the code since: at tt the fitted slope is 0.3278 MHz a code (`signoff sim` loop at tt).

The in-lock runs stopped at slow and fast
   In the sign-off run the transistor run started in lock ended at 20.86 ns at slow with a time step
   too small in the ring's clamp npn13G2 (trap, on KLU and again on Sparse 1.3), where the same bench
   had run through before the bandgap's output filter and KLU. At fast the operating point with 10 uA
   across the detector's outputs left the latch at +0.006 V, unresolved, and the bench stopped at its
   check. Both are mended in the notes that follow (reset release, latch held through the initial
   point).

The detector's latch was solved metastable at fast
   A constant 10 uA across the detector's outputs moves the slave latch's metastable solution by a few
   millivolts but leaves it in place, and newton found it at fast (+0.006 V with bb = 0 asked). Copies
   of the in-lock operating point at fast, 18 of them over TM 100 to 135, codes 800 to 1250 and both
   decisions, found it three times (+0.006 V and -0.011 V). The force is now a source of 100 uA
   while the outputs are held by less than 0.12 V toward the asked side, falling as a tanh of 20 mV
   width above that. 100 uA on the two 4 kohm loads leaves the asked state as the latch's only
   solution, and that state carries under 1e-16 A of force, so the transient starts at rest without
   the source. The same 18 copies all solve at -0.405 V (bb = 0) or +0.444 V (bb = 1), where the
   constant 10 uA had held the outputs 70 mV further apart. The `signoff sim` loop run at fast solved
   both decisions at those levels and ran to its figures.

The companion fault was not caught on the bias bench
   Aimed at row bias_prop_mean, the planted fault prop_companion_full made the bias bench stop on its
   own 27 nA check (6697 nA at tt) instead of printing a failing figure, and a stopped bench is no
   catch, so the sign-off run of this release failed its fault check. The fault is aimed back at row
   prop_mean of the prop bench, which prints the figure and fails it (6842 nA at tt, `signoff sim`
   prop on a patched copy of the final code).
   The bias bench now prints a mean beyond half a pgain code as row bias_prop_mean's figure and goes
   on, so the fault is aimed at that row again, on a 54 s bench: 6697 nA at tt on a patched copy
   (`signoff sim` bias), 9.1 nA without it.

The dither run stopped on its CPU projection
   The in-lock runs stopped when the probe's CPU a cycle, times the run's cycles, passed the 30
   minutes that the specification allows a single run. With the machine loaded beside it the probe
   took 101 s a cycle at tt where it had taken 66 s, and the 20-cycle dither run stopped before it
   began (`signoff sim` dither at tt). CPU a cycle rises with the machine's load, so a bench that
   stops on it can pass alone and stop in the sign-off. The runs keep their fixed counts of cycles,
   and the projection is printed and no longer stops them.

The in-lock run at slow stopped on the reference's falling edge
   Both stops of the transistor run in lock at slow (20.85 ns with the steered switch, 20.86 ns in the
   sign-off run of this release) fell exactly where the deck released the logic's reset, in the middle
   of reference cycle 1, which is also the start of the reference's falling edge (source delay plus
   15 ns). The logic samples bb on that edge, so the bench released an asynchronous reset on an
   active clock edge, and the probe and settling decks carry the same coincidence. A copy of the
   sign-off deck with the secant slope's timing (source delay 5.8587211 ns, stopped at 24 ns) and the
   `signoff sim` loop run of the code before this change both went through it on KLU, so the stop depends on how the
   events fall within the last femtosecond and was not reproduced. The reset is now released a quarter
   cycle after the rising edge, away from both edges and every other source corner. A transistor run
   that still ends with a time step too small is run once more with Gear's method, its stopped logs
   kept as ``NAME_trap.log``, and each run prints the method and solver of its figures. In the
   `signoff sim` loop run at slow the run in lock went through its ten cycles with the trapezoidal
   method on KLU (no wrong count, 8 corrections against the decision, 1.276 V highest VCE, 32.53 mW),
   the same figures as the run of the code before, whose reset still fell on the edge.

The loop and dither benches ran past the sign-off's time-out
   With the loop bench running to its end at every corner, a whole `.ci/run` on 8 cores ran about
   ten benches side by side, and the loop benches' transistor runs in lock, about 20 whole-loop
   reference cycles in series after the characterisation and the open-loop search, were still going
   when the 90-minute time-out of the loop and dither benches stopped them (the run at tt 86 of its
   146 ns in). The time-out is now 115 minutes, and the whole run's CPU must fall by about a third
   for CI to end within 75 minutes (README, CI times).

The settling run stopped at the default relative tolerance
   The settling run (Gear's method, reltol 1e-4, 20 ps steps over 546 ns) takes about 1000 s of CPU a
   corner. A copy of its deck from the `signoff sim` loop run at tt, with the default reltol of 1e-3,
   stopped at 110.7 ns with a time step too small on the npn xring.xqr of the ring's bias, after the VBIC
   model's temperature function was handed a NaN. The tighter tolerance stays, and the run's CPU is
   not cut there.

The impulse sensitivity split over two runs
   To shorten the model bench at tt, the 20 kicks were shared between two kicked runs made side by
   side (918 s of CPU against 793 s, in half the time). Each run puts its kicks 6 to 66 ring cycles
   after its held start, where the single run reaches 130, so the kicks meet more of the bias
   chain's settling. In the `signoff sim` model run at tt the shift per charge moved by up to
   0.5 ps/fC at the two steepest phases (0.53 and 0.98 of the cycle) against the single run of the
   same code in the sign-off run of e41598f, and the jitter came to 6.54 ps with one loss of lock
   flagged in the run with every group (6.42 ps and none in the sign-off run of b7623be). The single
   run stays.

The model bench at tt ran past its time-out behind the loop benches
   With the machine-wide ngspice slots, the loop and dither benches' runs take every free slot first.
   In the sign-off run of ca27831 their four characterisations and open-loop searches held all eight
   slots for about the first 15 minutes, so the model bench at tt, started beside them, characterised
   late, and its jitter runs (the kicked run of 13 minutes and then the eight settled bias points) were
   still going when its 60-minute time-out stopped it. Its row random_jitter had no figure. The model
   bench now has the loop benches' 115 minutes.

A finer characterisation step moved the jitter estimate
   The characterisation's ring runs were put on each corner's own gain for their time step, which cut
   about a fifth of their CPU and moved their frequencies by 0.044% at most. At tt the integral step
   then came out 0.3233 against 0.3234 MHz, so the jitter estimate kicked the ring one integral LSB
   higher. Its 20 kicks fell at other phases of the cycle, the impulse sensitivity's rms rose from 0.48
   to 0.54 ps/fC, and random_jitter read 8.98 ps against its limit of 8 (`signoff sim` model at tt of
   ca27831). The step with room for the fast corner is back, and the estimate's spread is listed in
   signoff/pending (jitter_estimate_spread).

The whole loop ran 1.2 to 1.4% slower than the open-loop chain
   The open-loop chain took its bandgap from an operating point of its own, while the whole loop
   holds it where the loop's loads put its outputs, and the chain had none of the dividers, output
   buffer and pads. At tt the whole loop ran at 3.15453 GHz at code 1032 where the chain gave 3.1999
   GHz. With the bandgap held where the loop holds it the chain gives 3.16034 GHz, and with the
   loop's own loads on the ring and the bias as well 3.16090 GHz (`signoff sim` loop at tt, chain
   runs at TM 152). The loop bench's open-loop runs now carry both, so the probe starts within a few
   codes of the lock and corrects by a code or two.

The loaded ring run stalled at TM 0
   With the loop's loads in the characterisation's ring runs as well, the run at TM 0 ended with a
   time step too small in the divide-by-4's npn13G2 xdiv4.xq27 at 4.6 ns on KLU, in the ring's bias
   npn xring.xqr at 3.1 ns on Sparse 1.3, and at 1.9 ns with Gear's method (copies of the deck,
   `signoff sim` loop at tt). The loads moved the chain's frequency by 0.02% at the 3.2 GHz band, so
   the characterisation's ring runs keep the bandgap hold and leave the loads out, and only the loop
   bench's open-loop runs near the lock code carry them.

Preset logic lines glitched at time zero
   The transistor run in lock starts from an operating point solved with the logic's outputs at their
   preset levels, but d_cosim's outputs are 0 at the operating point, so every line that the presets
   hold high fell for 100 ps at the first step, the DACs' cells switched off and the ring took 30 ns to
   recover. Each such line now passes an OR with a hold that is 1 until 0.3 ns, after the logic (reset
   1 ps after the operating point) drives the same level, and the run checks that every recorded line
   keeps its operating-point level until the first reference edge.

A nodeset did not hold the detector's latch
   The whole loop's operating point falls back on gmin stepping, which drops a nodeset, so the latch
   settled where the standing current of its data pair put it. The operating point is now the initial
   point of a transient of 0.1 ps with the latch's nodes under ``.ic``, which that solution keeps, and
   the latch is read in the transient 0.2 ns before the first reference edge leaves its source, after
   the hold has gone, so that a latch that does not keep its state stops the run.

Local input buffers alone left the detector 5.6 ps off
   With the loop's edges at its pins (the reference through its kit buf_2 in 40 ps, fb from the
   divider's output inverter in 69 ps, 20 to 80%), the detector with identical two-inverter buffers in
   front of both input stages still balanced with fb 5.56 ps ahead at tt, and its 30 mismatch samples
   reached -16.4 ps at 3 sigma against the limit of 15 (`signoff sim` detector at tt). Any buffer
   turns an edge-rate difference into delay: in a test deck of inverter chains at tt, ss and ff, a ramp
   of 69 ps came out 11 to 13 ps later than one of 40 ps for every sizing tried, with the first
   inverter's trip point within 25 mV of mid-swing. The divider's output now ends in a copy of the kit's
   buf_2, so fb leaves it with the reference's edge (40.9 ps against 39.9 ps), and the nominal offset
   at tt is 0.64 ps.


The detector's flip searches missed the flip at slow and fast
   With fb through the divider's buf_2 copy, the fb path in the fixture (clock buffer, output stage,
   buffer) is about 190 ps long against the reference's one kit buffer, and the clock source led by
   the 180 ps measured at tt at every corner. At slow fb then reached the pins 92 ps late, beyond the
   60 ps by which the forced decision leads, so the forced decision landed on the wrong side in the
   nominal run and in all 30 samples. At fast it reached them 46 ps early, near the end of the ±50 ps
   search, and two samples found no flip within it (`signoff sim` detector at tt, slow and fast).
   Each search now measures the two edges at the pins in a short run at its own corner first and
   leads the clock by that delay, so a source shift of zero puts the edges together at every corner.
   At slow the nominal offset is then 4.54 ps, at fast -2.10 ps.

The probe stopped on its count of divide-by-4 edges
   Cut to one reference edge at 36 ns, the probe reads the ring from 20 ns to that edge, where 13
   divide-by-4 edges fall at 3.2 GHz, but it still asked for the 16 of the longer probe before, so the
   run in lock at tt stopped after its probe (`signoff sim` loop at tt). The probe now asks for 12.

The settling run's fb rose one clock edge early
   The first copy of the divider's output stage in the settling run turned its data input at 0.34 of
   a divided cycle, so the data was already low at the clock edge 1/8 of a cycle before the intended
   one, and fb crossed 1063 ps ahead of the reference with the phase held at zero (`signoff sim` loop
   at tt). The data now turns 1/32 of a cycle before the edges at 0.5 and 1, while the clock is low,
   with a 40 ps edge; fb then lags the fitted phase by 186, 260 and 136 ps at tt, slow and fast, and
   the run stops if the lag passes half a divide-by-4 period.

The settling run at tt locked in 43 cycles
   With fb from the divider's output stage the settling run at tt locked in 43 cycles, over the 40 of
   row lock (35 with fb from a kit buffer in the run before), while slow and fast took 35 and 33 and
   the model 26 from the same start (sign-off run of 05cddc0). Its tracking phase now sits within
   0.7 ps of the detector's decision point. With fb from a source fitted to the same stage's edge the
   settling runs lock in 29, 35 and 32 cycles (sign-off run of 001ed30), so row lock is met; which part
   of the stage's own edge in the settling run lengthened the lock at tt is not found.

The divider's output stage tripled the settling run's CPU
   With fb from a copy of the divider's output stage, clocked from the fitted phase at 800 MHz, the
   settling runs took 3416, 3306 and 3566 s of CPU at tt, slow and fast against about 1000 s before
   (sign-off run of 05cddc0), because the clock's edges set the time step through all 50 reference
   cycles. The stage now runs alone, for 1.6 reference cycles at the corner, with the detector's two
   input buffers and the top's wire as its load and the reference through its kit buffer beside it,
   and the settling run's fb is a source fitted to that edge: its mid-swing delay after the divided
   phase and its 20 to 80% time (186 ps after the reference in 40 ps at tt, 260 ps in 55 ps at slow).
   With the phase held at zero the settling deck then puts fb 185.85 ps after the reference at tt,
   against 185.75 ps behind the stage. The settling runs took 1093 and 1071 s at tt and slow
   (`signoff sim` loop at tt and at slow), and they locked in 29 and 35 cycles. They now sit
   +4.04 and +10.26 ps over their last eight cycles, 3.4 and 5.7 ps later than the detector's decision
   point, where the stage itself gave 0.59 and 3.84 ps: an ideal source leaves out the kick that the
   detector's input buffer returns into the stage's output, and this offset is printed beside the
   detector's figure in every run.

The ring slows for 50 ns after the operating point
   The whole loop's probe read the ring from 20 to 36 ns, and at slow its frequency still fell by
   0.7 MHz from the first half of that window to the second, so the probe put the lock 3 codes below
   where the run in lock sat at its end. A free-running chain at tt run to 80 ns showed the same fall
   with a time constant near 12 ns, in the bare chain as in the loaded one. Self-heating is not the
   cause: a chain started with every npn13G2 thermal node at its value extrapolated for oscillation
   fell alike, and the resistors carry no thermal rise. The node that moves with it is the ring's own
   10 uA bias input i_ring, the diode XMI with the gates of the buffer tails (XMBD, XMBO) and of the VBE
   reference's collector mirror on it. When the ring starts, the two buffer tails' mean level rises by
   55 mV (0.644 to 0.700 V), and their gate-drain capacitance lifts i_ring by 3 mV within 4 ns. It then
   falls back towards its operating point (0.50125 V) with a time constant near 10 ns, 0.50432,
   0.50262, 0.50186 and 0.50142 V over 4 to 39 ns, while the bandgap's current into it holds at
   10.057 uA within 0.01% (a copy of the chain's deck at tt, TM 155, code 1029, schematic, with a 1 ohm
   sense in that output), so the
   bandgap's hold is not the cause. The lift bias (bias_u) and the VBE reference (vbe_col) follow it by
   a few tenths of a mV, and the tail gate and the summing node hold. At slow the run in lock now
   waits 55 ns for the ring (20 ns at tt and fast), and the probe reads the ring from 55 to 71 ns,
   which cost 528 s of CPU at slow in the sign-off run of 636604c, where the run started at code 1037
   and +4.70 ps against its window's mean of 1037.00 and +3.72 ps, settled. The same chain started
   with the two buffer tails held by ``.ic`` at their mean in oscillation (0.7005 and 0.6994 V) moved
   i_ring by 0.2 mV in all and ran at 3.19740 to 3.19748 GHz from 18 to 42 ns, against 3.19821 to
   3.19754 GHz without the hold, so a start with the tails at their oscillating level would let
   every corner start at 20 ns. It is not yet in the benches.

The prop bench's mean read the bandgap's release
   The prop and gear decks held the bandgap at its lone solution by ``.ic`` and let it go at the
   transient's start. The summing node then drifted by 16 to 27 uV/ns over the window of the switch's
   mean (21 to 41 ns), and the mean with bb toggling read 19.8, 18.1 and 22.9 nA at tt, slow and fast,
   nearly alike at every pgain, against a static mean of 9.1 nA at tt on the bias bench. The decks now
   take the bandgap's four used outputs as current sources at that same solution and the static lines
   from sources, so the summing node holds within 0.5 uV/ns at pgain 3 to 24. The mean reads 8.8, 8.5
   and 9.6 nA (prop bench, sign-off run of 636604c, schematic), the charge-equivalent delay rises by up to 0.05 ns at its first step, the gear change
   still settles in 27.3 to 27.8 ns, and the two benches took 3,916 s of CPU against 7,571 s (sign-off
   runs of 636604c and 001ed30).

The impulse sensitivity from one settled start
   The split over two runs above kicked the ring while its bias chain still settled. The kicks now
   follow a run of the whole chain from its held start (SETTLE and five cycles, 100 s of CPU at tt),
   and go in four groups of five, each a transient of the ring alone from that run's last point with
   the DACs and bias replaced by the currents they gave it there (about 19 s each). A group of the
   whole chain from the same point agreed within 0.005 to 0.015 ps/fC at four of its five kicks and by
   0.063 ps/fC at the steepest phase, for 217 s against 19 s. The kicks fall at other phases than in
   the single run, and the estimate moved from 7.51 to 7.85 ps with two losses of lock flagged
   (`signoff sim` model at tt and the sign-off run of 636604c), since 20 kicks leave the ISF noisy
   between phases (pending row jitter_estimate_spread). The ISF's runs took 200 s of CPU against 728 s
   in the sign-off run, and the noise runs start beside the groups, so the model bench at tt no longer
   waits 12 minutes for one run.

The dither window at 200 steps started from the 50-step probe slewed
   The dither_fine bench ran its probe at the loop bench's 50 steps a ring cycle, so that its run at
   200 steps would start from the same code and phase (code 1039 and +2.13 ps at tt). At 200 steps the
   ring runs about 0.1% faster: the run's phase fell from -23.9 ps at its first cycle to -89.2 ps, its
   code from 1039 to a mean of 1035.8, and its lock point read 1029.78, 9.5 codes below the 50-step
   loop's 1039.33, so its 37.89 ps of TIE over the window is a slew, not dither (6074 s of CPU for
   the run, `make dither-fine` of 3c19dc3, schematic). The trapezoidal rule lags an oscillator by about
   (2*pi/N)^2/12 of its frequency at N steps a cycle, 0.13% at 50 and 0.01% at 200, close to the 0.1%.
   Every lock code of the loop bench is found at the step of the run that uses it, so the loop bench
   is consistent at 50 steps; the dither_fine bench takes its probe at 200 steps again.

The divider bench's bias started 0.7% high
   The divider deck held the bandgap by ``.ic`` at its lone solution, taken with every output at
   0.6 V, while the divide-by-4's bias input sits near 0.42 V. With the node between each output mirror
   and its cascode held, the cascode alone set the current at the initial point, 2.0319 against
   2.0177 mA in the divider at tt, and the bias node then settled over about 30 ns, so the divider's
   power read 0.27% high at every corner. The deck now carries only the bandgap's two output copies
   for the chain, their gates held by sources at the bandgap's solution, and the power reads 5.213,
   4.418 and 6.324 mW (divider bench, sign-off run of 636604c, schematic). The mode lines m0 and m1
   stay kit tie cells: from ideal sources the chain divided by 8 at 10 GHz at slow where tie cells
   give 9, so fmax there depends on their driver (pending row divider_mode_lines).


The drawn ring ran at 0.79 to 0.83 of its schematic
   Extracted, the ring at TM 255 with the integral at full scale ran at 4.133, 3.372 and 5.056 GHz
   at tt, slow and fast against 5.103, 4.074 and 6.379 GHz on its schematic without wire-load
   estimates (dco bench, `signoff run signoff/chetrim_dco.toml` of e3f5a1a). Each stage output
   carries 27 to 38 fF of wiring where the estimates gave 3 fF, and stages 2 and 3 about 10 fF more
   than stage 1 because they also drive the buffers. In a scratch copy of the models configuration
   with the drawn blocks, slew capacitors cut from 32 to 17 fF (3.41 um a side) brought the extracted
   ring's top back to the schematic's (5.094 GHz extracted against 5.093 GHz on the schematic at tt,
   ring bench), 2.0% faster at
   slow and 2.2% slower at fast at the dco bench, since the extraction's wiring does not follow the
   MIM corners. A 2.94 um capacitor gave 5.369 GHz and broke TM1.a where the top-plate strap met the
   PCell's plate off centre, so in the scratch drawing the strap follows the capacitor's centre. The
   cut is not landed: the schematic keeps 32 fF while the models configuration simulates it (pending
   row layout). In the scratch copy the loop bench's chain found the 3.2 GHz band at TM 153, 202 and
   111 at tt, slow and fast, against 155, 209 and 108 on the schematic. The planted fault
   prop_companion_full patches the switch's schematic alone, which a configuration that simulates
   the extraction never sees. Patched in the drawing too and rebuilt by `make layout`, it moved row
   bias_prop_mean to 6,733 nA against 11.63 nA on the unpatched drawing (bias bench at tt, scratch
   copy, extracted).

The drawn switch's level-shifted lines kicked its bias
   With the drawn switch in the prop bench at tt (scratch copy of the models configuration), the
   steps at pgain 3 and 8 never settled on the extraction: each bb edge moved the switch's output by about 1.5 uA for
   4 ns, against 0.1 to 0.3 uA of step. Deleting the extraction's capacitors one group of nets at a
   time showed the cause. Without those on nsk and nhk (964 and 507 fF, most of it to the sinks'
   source lines along each array row), or on ntail, nothing changed. Without those on lsp and lsn,
   or on the bias and cascode-source nets (vbs, nq1, nq2, lsr, nht, nkb, nkr), the steps settled. In the channel, lsp lies
   beside vbs and lsn does not (3.68 against 0.11 fF), and nq2 sees lsp twice as strongly as lsn
   (6.12 against 3.03 fF), so each edge kicks the cascodes' gate and the followers' sinks. With vbs
   moved off lsp in the channel's track order (0.20 against 0.12 fF) the steps settled, but row
   prop_mean read 39.7 nA (limit 27) with 303% overshoot, from the nq2 and nkr imbalance that
   remains. The loop bench on the drawn blocks stopped at the same point at every corner, in its
   characterisation's step of the switch (`signoff sim` loop at tt, slow and fast in the scratch
   copy): the step at tt never crossed half its size, at slow it had not settled by the next edge,
   and at fast it was lost in noise. The drawn switch is not yet the one that the models
   configuration simulates. The lines now run as a pair between vdda shields at the top of the
   channel, with the bias lines below them, sum above and two empty tracks on each side of ntail,
   and each bias net sees lsp and lsn within 0.1 fF of each other. With that drawing in the scratch
   copy the prop bench at tt read on the extraction a charge delay of 0.32 ns, a mean of 18.58 nA and 103.5% overshoot,
   against 0.70 ns, 8.84 nA and 32% on the schematic, so both rows hold on it at tt. With it and the
   17 fF slew capacitors, the loop bench at tt (scratch copy, extracted ring and switch) passed its characterisation, put the
   whole loop's lock at code 1060.89 against 1046.31 in the chain, 14.6 codes apart where the
   schematic's chain and loop agree within 0.13%, and its settling run locked in 32 cycles against
   the model's 30, with a peak error 23.6% from the model's and settling in 31 cycles against 19.
   Its run in lock stopped before it began: the merged ring names the input diode's first finger
   with vdda as its drain, and the loop's reading of the summing-node current looks for the diode
   with sum first, so it found none. The reading now takes either diffusion first (unit test, and
   the merged ring's diode found as one device of 12 fingers); the loop has not run again on it.

Make removed the LVS schematic after the extraction
   `make layout` built the schematic less its wire-load estimates only as a step towards the merged
   extraction, so make deleted it as an intermediate file, and the sign-off then found no schematic
   for the LVS. The drawings and these schematics are now marked secondary.

The extraction could not run under its own configuration
   `signoff extract` reads the configuration's `extracted` netlist, which the merge makes from that
   extraction, so the first build failed on a missing file. The configuration takes the path from a
   variable that `make layout` sets empty for the extraction. The layout fault's build remakes only
   the drawing, because the extraction's own LVS match refuses the fault, and a failed build is no
   catch.

The detector's fixture refused the drawn switch
   The detector bench copies the switch's two followers as the detector's load and refused any other
   row on bb_p or bb_n. The extraction names the followers by number and adds 17 wiring capacitors on
   those nets, so the bench and the loop's characterisation stopped at every corner in the scratch
   copy. The fixture now keeps every follower on bb_p or bb_n, either way round, with the wiring, and
   takes a capacitor's far end to ground where the fixture has no such net; it still refuses any
   other device on those lines (unit tests). On the extracted switch the bench then read a static
   phase error of 0.68 ps at tt against 0.64 ps on the schematic.

The ring bench refused the schematic with the smaller slew capacitors
   Run on the schematic with 17 fF slew capacitors and no wire-load estimates, the ring runs about a
   quarter faster than the bench's time step allows, and TM 0 gave 42 steps a cycle where 50 are
   needed (`signoff sim` ring --schematic at tt, scratch copy). The tuning plot therefore takes the
   schematic's curve from any ring bench's table (`make plots RING_SCHEMATIC=...`) rather than from
   a run of its own.

The drawn ring's 3.2 GHz band at slow lies above TM 255
   With the drawn ring as landed, the slow corner cannot reach 3.2 GHz with the integral at
   mid-scale: row dco_top reads 3.372 GHz there with the integral at full scale (sign-off of
   `signoff/chetrim_dco.toml` in the CI run of 3369440, extracted), and a scratch copy of the dco
   bench with the integral at 1024 read 3.137 GHz (`signoff sim signoff/chetrim_dco.toml dco --corner
   slow` of abdb412, extracted), both with no load but the bench's own. The band search therefore
   ends at TM 255 still slow and converts what is left through the slope that it read between TM 128
   and 192, beyond the range that it measured, into the integral preset, and the cold start at M = 8
   fails at slow. That cold start was run with the shipped logic around a reference-cycle model whose
   DCO curve comes from the drawn ring's transistor points at slow; no bench of the project runs it,
   since every bench of `signoff/chetrim.toml` simulates the schematic ring, whose slow band lies at
   TM 209 (loop bench, sign-off run of 636604c, schematic), where the search's rounding leaves at
   most half a TM unit to the preset. The cause is the drawn wiring on each stage output (above). Not
   fixed yet: the 17 fF slew capacitors of the note above bring the slow band back inside the TM
   range in the loop's chain, but they are not landed and no cold start has run on them (pending row
   layout).

The switch array's middle lay beyond LU.b's 20 um from a substrate tie
   The units gated by iref stood in rows about 120 um long with ties only at the substrate ring and
   beside the switches, so 84 parts of its N+ diffusion between x = 32 and 133 um lay more than 20 um
   from any tie. The kit's deck passed the drawing, because its LU.b flags a diffusion shape only
   when the whole of it lies out of reach. Three columns of ties now split every row into four groups
   of four units, and `layout/kit.py` refuses to write a drawing with any part of N+ diffusion outside
   NWell more than 20 um from a tie; run on the earlier drawing it reports the same 84 parts.
