Design review
=============

The plan went through a design review before any design work, and a second reading of the
plan added three cases (DR9 to DR11). The review of the first cut added DR12 to DR17, and a
review of the new trim_ref, by one reviewer given only the specification and the circuit, added
DR18 to DR24 (DC runs of its own; no clocked runs). The review of the drawn core, which ran the
range, offset and tap benches on the core's extraction with its parallel devices merged, added
DR25 to DR31. Each row gives the failing case, its
severity, the fix now in the design, and the bench or run that covers it. "Covered" means the
named bench runs in CI and prints the figure; "not yet" means the part that would show it is
still on the pending list (signoff/pending). Run X is `make signoff` on the sources that add the
model, logic and flow benches (README, Results).

.. list-table::
   :header-rows: 1
   :widths: 8 30 14 30 18

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A weak-inversion input pair compresses the trim step like tanh(V/2nUT), so the step at
       the code that cancels 34 mV grows by about 40% at ss_m40C_1v08.
     - blocks residual_offset
     - Pair in moderate inversion (gm/Id about 12 /V, 20 uA tail), full trim current below 30%
       of the tail.
     - range bench (compression, the steps at the ±34 mV codes and at 31/32) at every corner,
       offset bench at ±34 mV at every corner; covered, and compression misses at ss_m40C_1v08 (1.056
       against 1.05, on the pending list)
   * - DR2
     - A range bench with bench sources in place of bias and trim_ref measures another circuit.
     - blocks trim_range rows
     - The range bench holds slicer_trim, trim_ref and bias, forces the code through kit buffers
       and searches ±164 mV in 15 cycles; a railed search fails.
     - range bench at every corner; covered
   * - DR3
     - The replica's own offset and the 31/32 carry lift the local step past 2 mV at the worst
       seed.
     - blocks residual_offset
     - Budget from the residual back: largest local step 1.9 mV, replica σ(Vos)/ΔV ≤ 3%, trim
       units sized for σu ≤ 1%.
     - offset bench prints the held code and its local step over 20 seeds at every corner, held
       to 1.9 mV by a project row; `make dr3-sweep` holds the 31/32 and 47/48 steps over 20
       seeds at ss_m40C_1v08 and ff_85C_1v32 (at most 1.72 mV, every run complete,
       doc/dr3_sweep.md); run S: largest local step 1.63 mV over 60 seeds
   * - DR4
     - A gate-switched tail restarts at half current while the trim sinks draw full current, so
       the clocked step differs from the static one.
     - degrades residual and range margin
     - Tail current settled before evaluation, P and Q equalised in reset.
     - range bench prints the clocked step against trim_ref's static step (step_ratio) at every
       corner; covered, and the ratio misses at ss_m40C_1v08 (1.075 against 1.05, on the
       pending list)
   * - DR5
     - The cutoff rows score 0.72 to 1.41 depending on which VLSB divides fc.
     - blocks cutoff_slow rows
     - VLSB is the mean step over the codes the loop visits, from the model's per-code table.
     - model bench at every corner (fc, the equation and VLSB printed at A = 10 and 20 mV, the
       input median stepped between points midway between two thresholds about the middle of
       codes 31 and 32), and tests/test_model_runs.py, where doubling the DAC step doubles fc and
       leaves the ratio at 1; covered: fc over the equation 0.995 to 1.018
       at both amplitudes over the three corners (run X)
   * - DR6
     - An unresolved sign read as up by some counter bits and down by others jumps the code
       across half the range.
     - degrades robustness
     - One capture flip-flop a sign, its only load; counters and XOR take the captured sign.
     - RTL (rtl/newtap_logic.sv); the mixed-mode benches fail on an unknown sign; the logic
       bench's case dr6_sign_at_edge (a sign changing at the sampling edge at codes 0, 31, 32 and
       63 in both modes moves no code by more than one step) passes; covered. Its case
       dr6_unknown_sign, a sign held at X across that edge, fails on the RTL (the X reaches the
       counters and stays until reset) and is a listed miss on the pending list
       (doc/failures/logic_unknown_sign.md, DR30)
   * - DR7
     - In fast mode an offset loop follows a 2.4 mV error at 1.9 MHz, which caps the MSE gain.
     - degrades mse_improvement
     - The MSE row runs in slow mode; the fast-mode figure is printed only.
     - model bench's two-tap set-up at every corner, slow mode, with the fast-mode figure
       printed beside it; covered: 34.19 / 34.54 / 35.62 dB in slow
       mode (typ / ss / ff), 23.15 / 23.43 / 15.91 dB in fast mode (run X)
   * - DR8
     - The plan's tap sequence and model command overrun the 30-minute CI aim.
     - degrades CI time
     - Tap sequence of about 350 cycles, each long bench sets its minutes, CPU minutes printed.
     - tap bench timed at ss_m40C_1v08 (README, CPU budget); covered
   * - DR9
     - The residual-offset figure was signed, so a loop that stops short (a negative error)
       passed the one-sided limit.
     - blocks residual_offset
     - The figure is the absolute error, taken for each input before the worst is picked; the
       signed value is printed beside it.
     - offset bench (residual_mv, residual_signed_mv), with the -10 mV input once a corner;
       covered
   * - DR10
     - After a fast lock on a 20 mV sine the code ripples ±2.6 codes; a switch to slow mode
       followed soon by hold can freeze a 3.8 mV error, since slow mode needs about 1,100
       cycles to pull it under 2 mV.
     - degrades residual_offset in use
     - The port table and datasheet state a minimum slow-mode time of 2,000 cycles before
       enable falls.
     - model bench with a 20 mV sine on 10 mV DC, the change to slow mode at seven points of
       two IF periods and the hold 2,000 (or 200) slow cycles later; covered: after 2,000 slow cycles the held
       threshold lies 0.96 / -1.29 / -1.71 mV from the input's median (typ / ss / ff, the worst
       of the seven instants), after 200 slow cycles up to 4.28 mV (run X)
   * - DR11
     - The weight DAC's 0.45 V output compliance was never exercised; every bench loads the
       outputs with a PMOS diode near 0.7 V.
     - degrades full_scale in use
     - The unit cell is a self-cascode whose sink, cascode and switch stay saturated down to
       about 0.3 V.
     - wdac bench forces iwp and iwn to 0.45 V and to avdd at every corner (full scale at
       0.45 V held to 19 to 21 uA at typical, shift held to 2% at every corner); covered
   * - DR12
     - The trim step follows the rppd sheet resistance and avdd: fast and hot at 1.08 V with bcs
       resistors gives -39.52 / +40.16 mV, fast and cold at 1.32 V with wcs resistors a 1.75 mV
       centre step.
     - blocks trim_range rows at the crossings
     - ibias is specified as a V/R current of the rppd type, and every bench makes it from
       0.2592 V across a kit rppd of 100 squares. trim_ref's ΔV is a 20 µA copy of ibias through an
       rppd resistor alone (63 mV); the divider that sets the common mode no longer feeds it, so
       the sheet resistance, its temperature coefficient and avdd drop out. The cascode diode of
       the trim reference is as wide as a cascode, so the units keep their drain voltage at ff and
       85 C (doc/failures/trim_unit_headroom.md). The range bench prints the sheet resistance it
       simulated (rsh_sim) and ibias.
     - range bench at the three corners and as crossing rows: ff at 1.08 V; ss with
       rsh_rppd = 234; ff at -40 C with rsh_rppd = 286, with rows on rsh_sim that show the
       parameter arrived. Run S on the schematic met all three crossing rows (step ratio 1.018,
       1.032, 1.022); run U on the extracted core meets the range at all three (cover 47.3 to
       51.5 mV) but not every step row there (DR25). The review of the new trim_ref is rows
       DR18 to DR24.
   * - DR13
     - Trim units written with m share one width draw, and the unit σ is about 1.25%.
     - blocks residual_offset over mismatch
     - The unit is four 1.5/10 devices in series, inside the model's length range: σ(Iu) 0.91% at
       ss and -40 C, 0.75% typical, 0.64% ff, with every kit term (180 separate units a corner).
       Each group of n units is one stack n units wide, which draws as n separate units would
       within 1% of σ; 81 separate stacks made the slicer benches too slow for CI
       (doc/failures/trim_unit_instances.md). The review of the drawn core closed this row: a
       stack n units wide meets the aim of separate instances.
     - offset bench over 20 seeds at every corner; `make dr3-sweep` (20 seeds at
       ss_m40C_1v08 and ff_85C_1v32, doc/dr3_sweep.md) on the extracted core: local steps at
       31/32 and 47/48 at most 1.56 and 1.67 mV at ss, 1.95 and 1.85 mV at ff, every run complete;
       the 1.95 mV step at ff seed 11 is above the 1.9 mV bound (pending, with DR25). On the
       schematic they were at most 1.53, 1.52, 1.72 and 1.60 mV
   * - DR14
     - The bench bumped the held code up, so holding the upper code of a toggle measured the
       step above it and never the step that bounds the residual.
     - degrades the largest_local_step row
     - The bump goes one code towards the input: down when the held threshold lies above the
       input, up when below. The bench prints the direction (bump_dir).
     - offset bench (held_step_mv, bump_dir); tests/test_offset_step.py plants a large step on
       each side of the held code in an ideal slicer and checks that it is the one measured;
       covered
   * - DR15
     - The offset run at ff_85C_1v32 seed 3 and the tap run at ff_85C_1v32 stop with 'timestep
       too small'.
     - residual_offset and adapt_rate unproven at ff
     - Two mechanisms, found with a Verilog-A node probe on every node: (1) a time point a rounding
       step short of the PULSE clock's corner lost the edge's breakpoint, one step of about 0.4 ns
       took the whole edge, and the Newton iterates of the slicer ran away (the kit's PSP has no
       voltage limiting, and every retry started from the runaway iterate, NaN); (2) an attempt of
       tens of ps 0.5 ns into an evaluation, during the latch's regeneration, runs away the same
       way. Mended for (1): every bench's clock is a repeated PWL whose edges are inner corners,
       the same waveform; the four stopped runs of run P then complete. For (2), which stopped one
       run of run Q and two of the 40 runs of `make dr3-sweep`, the clock has flat corners every
       50 ps from 0.25 to 1.0 ns after ckb rises, breakpoints only, so no step in the window where
       the runaways began is longer than 50 ps; the three stopped decks then complete, and every one of
       the 147 runs of run R does. Not a proof for every step sequence (the ss stop lay at 2.6 ns). The latch tail and ng1 are held through
       reset (earlier fix). doc/failures/ff_timestep_stop.md.
     - offset, range and tap benches at ff_85C_1v32 and the crossing rows; runs that stop are
       on the pending list
   * - DR16
     - The clocked centre step is 7.5% above the static one at ss_m40C_1v08.
     - eats the step window
     - The equaliser XMeq between P and Q is 2 µm: at the end of reset P and Q still differ by
       what the trim code pulls through the reset devices, and that difference adds to the
       clocked step (1, 2, 3, 4 µm gave 1.050, 1.031, 1.012, 0.986 at ss with the present latch).
       The latch stage is 2/0.13 µm inputs and 8/0.26 µm PMOS on an 8 µm tail: offset before
       trim σ 3.0 mV at ff over 20 seeds, against 16.9 mV with the earlier 0.5 µm inputs, which
       had taken the ratio from 1.075 to 1.035 (doc/failures/offset_before_trim_spread.md,
       doc/failures/slicer_ss_step.md).
     - range bench step_ratio at every corner and at the crossing rows; met in run S on the
       schematic (1.014 to 1.032); on the extracted core in run U 1.002 at ss and 1.065 and 1.091
       at typical and ff, the drawn loads' share (DR25)
   * - DR17
     - The 20-seed lock ran on +10 mV only, so the lower half of the array was never held over
       seeds.
     - degrades residual_offset coverage
     - One offset deck with a level parameter. CI runs -10 mV, +34 mV and -34 mV once at every
       corner (rows residual_offset_negative, residual_offset_34mv,
       residual_offset_minus_34mv), and `make offset-sweep` runs -10 mV over 20 seeds at
       ff_85C_1v32, the corner with the largest local step, into doc/offset_sweep.md: every seed
       completes, residual at most 1.555 mV, local step at most 1.78 mV, on the extracted core
       (sources of run U).
     - offset bench; covered
   * - DR18
     - Review of the ratiometric trim_ref: over 54 DC crossings the centre step (2·Iu/gm, DC
       proxy scaled to the clocked step) spans 1.343 to 1.553 mV, lowest at ss, -40 C, 1.08 V:
       the 31/32 carry (-4.3%), replica against slicer gm (-3.4%), the 1:5.5 output mirror at
       0.25 V against its diode at 0.65 V (-2.7%).
     - degrades the step window
     - Open. The clocked range bench gives 1.38 mV at ss_m40C_1v08 and 1.405 mV with bcs rppd.
       Proposed: the output mirror at its diode's drain voltage (cascode), the pair's drains
       higher at low supply.
     - range bench at the corners and crossing rows
   * - DR19
     - Per-die spread of the step gain: σ 2.35% from trim_ref, the bias mirrors and the tail
       (20 seeds, DC), and about 6% of a step at the 31/32 carry from the unit σ.
     - degrades the step window over mismatch; the centre-step rows run on the nominal draw only
     - Open. Proposed: judge the window on the mean step (range/63) or away from the main carry,
       or thermometer-coded top bits; a replica four times larger halves the 2.35%.
     - not yet: no row judges the centre step over seeds
   * - DR20
     - The cancellation rests on ibias being a V/R current of the rppd type, which the
       specification does not state. With a constant 10 µA the centre step spans 1.31 to 1.67 mV
       over the rppd corners and temperature at tt (DC proxy); an rhigh or rsil bias resistor
       moves it ±15 to 20% over temperature.
     - blocks the step window if ibias is of another type
     - The port table states the V/R rppd type; the specification's port table does not yet.
     - port table; request to the owner of the specification
   * - DR21
     - Power: trim_ref and its two 20 µA bias branches draw 68.7 µA at typical, a third of the
       250 µW row.
     - threatens the power row
     - itr_a and itr_b at 10 µA, Rdv twice the resistance, the tail diode and the sink at
       10 µA with the replica's tail 1:2 from the diode, the divider twice the resistance:
       trim_ref and its branches draw 45.6 µA at typical, 23.1 µA less, with ΔV, itr_a and gb
       unchanged. The replica stays at 20 µA, so its matching does too (failure note
       "Analog supply power above its limit on the drawn core").
     - tap bench power at typical
   * - DR22
     - At codes 0 and 63 one cascode carries 64 units against the cascode diode's 16: at ff,
       85 C, 1.08 V the DAC delivers 61.0 to 61.4 of 64 units (DC).
     - degrades the range ends slightly
     - Open; the range rows hold (about ±44 mV there in the clocked bench).
     - range bench crossing row at ff, 1.08 V
   * - DR23
     - The replica's common mode comes from the avdd/2 divider and the slicer's from its input;
       ±46 mV on gb moves the step by ∓2%.
     - degrades the step window with the input common mode
     - Open. Proposed: take gb from the slicer inputs' common mode, or state the common mode.
     - not yet
   * - DR24
     - The trim units settle within 1% 9.5 µs (ss, -40 C) to 12 µs (ff, 85 C) after a 2 µs
       supply ramp, through their gate capacitance on nref.
     - threatens the reset time of the port table
     - The port table asks for 15 µs of reset after power-up, and the range and offset benches
       now hold the clock in reset for 15 µs after the supply ramp, so their searches start on
       settled units. The settle and tap benches keep 6 µs: their figures (cycles to settle, codes
       a cycle, the weight DAC's full scale) do not rest on the last percent of the trim current.
     - range and offset benches at every corner; the settle and tap benches start earlier, as
       above
   * - DR25
     - On the drawn core's extraction the clocked trim step leaves its window: centre step 1.685 mV
       at ff_85C_1v32, step ratio 1.065 typical and 1.091 at ff, compression 1.136 at
       ss_m40C_1v08, and six rows at CI's three crossings (run U); `make crossings` shows step
       rows missed at five of its six crossings, the range met at all. The static step spans 1.362 to 1.544 mV over the
       corners (DR18), and the drawn loads add 6 to 9% to the clocked step at typical and ff.
     - fails the project's step rows on the extraction; the specification's range and residual
       rows hold
     - Open. Three attempts on the extraction (failure note "Trim step out of its window on the
       drawn core"): a 4 µm equaliser; with the latch stage's NMOS at 2/0.26 µm; with the
       steering switches sized by bit. The third brings the ratio to 1.044 to 1.068 and the
       compression to 1.071 at most over the six conditions, and shows that the ss compression is
       a dip of the step across the top bit's carry (1.24 against 1.55 mV), but two of three
       offset seeds at ss then hold no toggling lock, so none is kept. The step rows stand on the
       pending list for the margins of the drawn core.
     - range bench on the extraction at every corner and crossing row; not yet met
   * - DR26
     - Power on the extraction at typical is 261.1 µW against 250 µW: the extracted clocked nets
       of the slicers add about 18 µW to the schematic's 242.9 µW.
     - fails the power row on the extraction
     - trim_ref's branches at 10 µA (DR21): 233.35 µW at typ_27C_1v20 on the extraction, with
       adapt_rate 0.873, full scale 19.50 µA and codes 127 and 0 (failure note "Analog supply
       power above its limit on the drawn core"). The clocked nets are not resized.
     - tap bench power at typical on the extraction; covered
   * - DR27
     - The settle figure reads the beat wander: the codes wander by ±2 codes on the 200-cycle
       pattern of 20 MHz against 1.9 MHz, and the final code is the mean of the last 100 cycles,
       so settle_g is 196 cycles at ss on the schematic and 71 at typical from the same waveform;
       run U on the extraction gives 71 to 73 at every corner.
     - settle_g can fail, or give no figure, with no change in the loop
     - Open.
     - not yet
   * - DR28
     - At ss a unit drain pulled low in an evaluation recovers over tens of ns, so the trim current
       may depend on the code's history and the held search may not measure the held trim. On
       the extraction `make power-up` (pq_low) has P and Q fall to 0.21 V at ss_m40C_1v08 after
       a decision, and the trim cascodes' drain-source voltage to -0.07 to -0.10 V.
     - degrades the residual's measurement
     - Open; the same fix as DR25.
     - not yet
   * - DR29
     - CI took 56 minutes and 338 CPU minutes on 8 cores; on a 2-core machine it needs about
       170 minutes against CI's 120.
     - nothing lands on a 2-core machine
     - Open. In run V, with the merged extraction in every bench and alone on the machine, CI took
       306.0 CPU minutes and 52.4 minutes on 8 cores; on 2 cores that is at least 153 minutes.
     - the bench table that CI prints; not yet within a 2-core budget
   * - DR30
     - Whether d_cosim passes an adc_bridge's UNKNOWN to Icarus as X is not shown, so the benches'
       unknown-sign checks may be unable to fire.
     - the unknown-sign checks may never fire
     - Open.
     - not yet
   * - DR31
     - The tap bench takes full scale over 13.75 to 14 µs whatever the code; on the extraction the
       weight reaches code 127 only at 14 µs, and the figure reads 19.50 against 20.03 µA.
     - full_scale can pass or fail on the adaptation rate, not the DAC
     - Open.
     - not yet
   * - DR32
     - Residual and DNL rows named no condition; other input levels meet the lock codes' step,
       and DNL grows towards avdd.
     - misleads an integrator
     - Rows name the +10 mV lock and diode loads; the step bounds the residual.
     - datasheet, Results
