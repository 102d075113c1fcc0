Design review
=============

The plan of rawmix was reviewed before design work by reviewers who had only the specification and the plan. They
worked concrete cases by reading and arithmetic on the kit's model cards and ran no simulation. The table keeps what
they found, what changed, and the bench or row that now covers each case. A second reading of the plan added rows 11
and 12. After the first circuit ran, the revised plan (gain over corners, simulation time, wake-up and the LO tail)
was reviewed again by reading and arithmetic, which gave rows 13 to 17. After the core was drawn, the circuit on it
and the plan revised from it were reviewed a third time by reading and arithmetic, which gave rows 20 to 29. Rows 18,
19, 30 and 31 were found in simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A ground-referred LO common mode at the coil's centre tap needed a follower base above vcc, and left the LO
       pair at 1.6 to 1.74 V VCE at slow (2.375 V, 0 C).
     - blocks vce_max
     - Centre tap at vcc, follower AC-coupled into the pair, pair bases at vcc - 0.3 V, series cap_rfcmim to the
       quads, quad bases biased at 2.15 V.
     - bench ``conv`` at all corners, row ``vce_max`` (prints the device that sets it)
   * - 2
     - An off RF pair couples its base to one quad emitter through about 2 fF, 12 to 19% of an on unit at about
       100 degrees, so code 1 gave less than code 0.
     - blocks monotonic
     - Cross-coupled neutralising capacitors in every unit, made from the base-collector junction of a spare
       npn13G2. An off unit must leave below 3%.
     - bench ``unit``, row ``unit_feedthrough``; bench ``codes``, row ``monotonic``
   * - 3
     - Full-code gain moves with fT by several dB between hbt_wcs and hbt_bcs, so the trim landed on codes 5 or 6
       at ff and the gain fell short at slow.
     - blocks gain_full, trimmed_gain_high
     - Full-code gain centred at 14.5 dB, the LNA's excess gain set back by rppd degeneration and shunts, every
       gain-setting resistor rppd.
     - bench ``conv`` rows ``gain_full``; bench ``trim`` rows ``trimmed_gain_low`` and ``trimmed_gain_high``
   * - 4
     - The CPU budget did not add up: one codes sample costs about 21 CPU minutes, and the whole run was over 30
       minutes on 8 cores.
     - blocks CI
     - Five samples of 16 codes at 12 ns each, conv of 30 ns, trim runs of 20 ns, a 30-sample run as a make target,
       minutes stated for every bench.
     - ``doc/notes/simulation-cost.md`` (measured CPU time per simulated ns), the wall time of ``.ci/run``
   * - 5
     - With the start-up branch open, the bias cell stays at zero, and both the start-up ratio and the wake time
       pass on leakage.
     - false pass on bias_startup and wakeup
     - Both benches hold every current against the same cell started by force (.ic in the start-up bench, a forced
       run of the same deck before the released one in the wake bench) and print a failing figure below 90% of it.
     - faults ``bias_startup_open`` and ``bias_startup_open_wake``
   * - 6
     - With the LO running in power-down, the follower's base-collector capacitance puts up to 1 mA peak on vcc,
       and an average that misses whole LO periods reads about 0.5 uA of either sign.
     - false fail or pass on pd_current
     - vcc through 10 ohm and 100 pF, average over whole LO periods after 20 ns, current printed as positive, LO off
       and running.
     - bench ``pd``, fault ``pd_vcc_leak``
   * - 7
     - Pulling every npn base to ground in power-down also pulled the IF amplifier's inputs, 27 ohm from vcc, and a
       grounded PMOS gate line turned its mirror fully on.
     - blocks pd_current
     - Power-down given net by net: bias-fed npn bases to ground, PMOS gate lines to vcc, DC-coupled signal nodes
       left to float up.
     - bench ``pd`` at the fast corner, LO off and running
   * - 8
     - RF bases at 1.32 V and a 0.3 V steering offset left tails and off bypass pairs below 0.4 V VCE, outside the
       model card.
     - costs margin, hidden from sign-off
     - RF bases 1.45 V, quad bases 2.15 V, steering offset 0.2 V.
     - rows ``vce_min_conv`` and ``vce_min_trim``
   * - 9
     - Thirty quad bases load the LO tank with about 30 mS, so the 10 mA buffer could not give 0.4 V peak to peak.
     - costs conversion and noise
     - LO buffer 14 mA, 11 mA in the pair.
     - row ``lo_swing`` (bench ``conv``)
   * - 10
     - The noise budget was taken at full code, where the mixer's share of the noise is smallest.
     - costs margin on nf_1mhz
     - NF stated and judged at the trimmed code of each corner.
     - the model (not built yet, listed in ``signoff/pending``)
   * - 11
     - At a pd edge, a tail that settles before the upper bases leaves a conducting npn13G2 above 1.5 V VCE, and
       vce_max is read only while converting.
     - blocks vce_max in duty-cycled use
     - The bias cell raises the tail line and the block currents after the base levels on wake-up and drops them
       first on power-down. Every npn13G2 that carries more than 10 uA is held to 1.5 V through both edges.
     - row ``pd_edge_vce`` (bench ``wake``, both pd edges), still missed by the LO buffer's level device and
       listed in ``signoff/pending``
   * - 12
     - A capacitance-only extraction of the core hides LO line inductance comparable to the quad load, so every
       unit looks equally driven.
     - wrong gain and code steps on silicon
     - The core's layout must bring LO and RF feeds out per row, and the lines are modelled in rawmix_fe as RLC
       sections sized from the layout before the tank is tuned.
     - the drawn core's trees are measured by ``layout/feeds.py`` and modelled as series RL in rawmix_fe and in the
       core bench, and the front end is judged on the extracted core. The four rows still share one feed a phase
       (row 24)
   * - 13
     - A 3.5 ns code slot can't hold a settle and a 3 ns fit. The IF's DC moves with the code (28 mV at code 15,
       0.7 mV at code 0), and a DC step still decaying in the fit window can make a legal 0-to-1 step read negative.
     - false fail or pass on monotonic
     - 4.6 ns a code: 1.5 ns of settle, a 3 ns fit of DC, in-phase and quadrature, and the half LO period that the
       fit's smoothing reaches past the window. DC is fitted per code.
     - tests of the fit in ``tests/test_fit.py`` (decaying step, LO interferer, factor of 2, sign, short window).
       On the drawn core's circuit the IF's DC still moved 10 ns after a code step, so the stepped run read codes
       0.8 to 3.6 dB high, and the codes bench now holds each code from its own operating point
       (``doc/notes/codes-bench.md``, ``make fitcheck``)
   * - 14
     - A 1 ns mean of the IF can never settle within 1% of the IF amplitude while the tone is there, so settle
       windows set from it were unverified.
     - false pass on every settle window
     - Settling read from fits in successive 3 ns windows (amplitude within 0.05 dB, DC within 1% of the IF
       amplitude), in ``rawmix.measure.settling``.
     - ``make tolerance`` (its reference run saves from 0.1 ns), recorded in ``doc/notes/simulation-cost.md``
   * - 15
     - The LO pair reaches 1.54 V at fast. With a hard-switched pair the swing follows a PTAT tail, which rises
       about 1.5 times from slow to fast, so holding 1.5 V at fast would cap the slow swing near 0.5 V.
     - blocks vce_max at fast and caps the slow gain
     - LO tail current flat over temperature and the rppd corner, VCE budgeted at the largest swing of any corner.
     - rows ``vce_max`` and ``lo_swing`` at every corner; ``make sensitivity`` at the crossings. The LO tail is
       now flat over temperature within 1% but moves 6 to 7% with the rppd corner, and ``vce_max`` reads 1.569 V
       at fast (listed in ``signoff/pending``)
   * - 16
     - Tails that wait for the levels above them make the wake-up serial, 980 ns with 60 ns distribution time
       constants, and 1220 ns with the IF amplifier as a third tier.
     - blocks wakeup, or breaks 1.5 V on the edges
     - Distribution time constants of at most 30 ns, the IF amplifier's tail on its own ramp.
     - rows ``wakeup`` and ``pd_edge_vce`` at every corner (bench ``wake``). ``wakeup`` is met (224 ns at worst),
       ``pd_edge_vce`` is still missed and listed in ``signoff/pending``
   * - 17
     - The CPU budget left out the model bench's own whole-chain run and used too low a cost per nanosecond. The
       sum is about 250 CPU minutes, over 30 minutes on 8 cores.
     - blocks CI on small machines, misses the 30-minute aim
     - Every bench one run on one core, trim runs one after another, looser step control only where the gain
       holds within 0.05 dB (it did not, so none is used), KLU only where its operating point converges.
     - the wall and CPU time and the time points of ``.ci/run`` on a clean clone, in
       ``doc/notes/simulation-cost.md`` (see row 28)
   * - 18
     - Found on the drawn core, not by the review: the RF pairs' minus bases were decoupled by 2 pF at the LNA,
       ahead of the core's 13.4 pH rfm tree, which then resonated in parallel with the tree's 234 fF near 94 GHz.
       The minus bases followed rfp through 90 fF of wiring, and the pairs saw 4.5 dB of differential drive
       where the LNA gave 16.8 dB into rfp.
     - costs about 11 dB of conversion gain
     - The decoupling capacitor series-resonates the rfm tree (12 x 12 um cap_cmim).
     - bench ``conv`` (18.24 dB at tt with the match of that time, 16.29 dB after the match was tuned again);
       ``doc/notes/rf-minus-bases-resonance.md``
   * - 19
     - Found by a DC sweep of the supply, not by the review: below about 1.75 V the bias core had a starved state
       in which Ma and Mb fed only Rc_a and Rc_b and the HBTs carried nothing. The start-up sense copied the ztat
       current, which flows there, so it quenched the kick while the core was off.
     - a start-up that can hang below the supply range, and a fold that every path up from zero supply must cross
     - The sense copies the collector current of Qsense, an npn13G2 on core_a, through a PMOS diode.
     - the supply sweep from zero runs through at every corner tried
       (``doc/notes/bias-start-up-starved-state.md``); the planted fault ``bias_startup_open`` (bench ``wake``)
       still covers the kick itself
   * - 20
     - The LO tail sits one VBE below the pair's vcc-tied bases, so at 10 uA it sees about 1.6 V at 2.5 V whatever
       the order of the pd edges (2.39 V read at tt). The follower's sink, the helper, the reference and the LNA's
       level devices do the same (2.2 to 2.5 V).
     - blocks pd_edge_vce in duty-cycled use
     - A cascode from a ground-referred level, or a resistor in place of the current source, for every such device.
     - row ``pd_edge_vce`` from bench ``wake`` at every corner, which lists every conducting npn13G2 above 1.5 V.
       The cascodes are not built yet, so the row is missed and listed in ``signoff/pending``
   * - 21
     - The LNA's single L section lifts the core's 4.6 ohm to about 370 ohm with a Q near 9. Its drive into the core
       runs from 5.9 to 18.0 dB over the crossings, falls 2.9 dB from 0 to 70 C at the slow process and peaks near
       98 GHz.
     - blocks the trim rows at slow, fails gain_full at a crossing
     - Two sections through about 40 ohm, a Q near 3 each, centred at 94 GHz at tt.
     - built and taken back out. The core behind the row feed reads 0.56 + j2.95 ohm with the minus bases held by
       CRFM, not 4.6 ohm, so two sections give Q near 5 and 2.5. They lifted the drive by 5.6 dB at tt and 1.0 dB at
       slow_hot_low, which would push the trimmed codes at tt and fast to about 4. The single section stays, with
       RDEG2 in rhigh, whose fall with temperature holds the drive within 0.08 dB from 0 to 70 C at tt (1.93 dB at
       the slow process). Bench ``sparam`` prints the drive (``doc/notes/lna-two-section-output-match.md``).
       ``make crossings`` on commit d98445f reads 6.36 to 17.85 dB of drive and full code at 9.49 dB at
       hbt_wcs_passive_bcs, listed in ``signoff/pending`` (``doc/notes/crossings.md``)
   * - 22
     - With a fixed tail the quad swing spans 1.9 times over the crossings (0.349 to 0.663 V pp), while the LO
       pair's VCE window between 0.4 and 1.5 V allows about 1.1 V of collector swing.
     - blocks vce_max and lo_swing at a crossing
     - An amplitude loop from a detector at the quad bases sets the LO tail.
     - built twice and taken back out, since at slow, 70 C and 2.375 V it gave 0.318 and 0.373 V pp against 0.349 V
       pp with the fixed tail, within the power budget at tt (``doc/notes/lo-amplitude-loop.md``). Still open, with
       rows ``vce_max`` and ``lo_swing`` (bench ``conv``) and ``make sensitivity``
   * - 23
     - The chain benches start from a temperature sweep, which keeps one branch. ngspice's own supply-ramp start had
       returned states with 9.3 and 5.7 dB of LNA gain against 12.0 dB, so hot figures could be read on a state that
       the chip never reaches.
     - possible false pass of every hot figure
     - A bench that ramps the supply from zero and holds every current at the ramp's end against the swept state,
       within 2%, at every corner and at the hot, low-supply crossings.
     - row ``ramp_state`` (bench ``ramp``) at every corner; ``make sensitivity`` at slow_hot_low and fast_hot_low
   * - 24
     - lo_swing is read at the core's LO port, where the extraction joins the four rows, so every unit reads the same
       swing by construction and row 3, which drives three units, is never seen apart.
     - false pass of lo_swing
     - One feed section per row in rawmix_fe from ``layout/feeds.py``, and the swing read at every row.
     - not built yet, listed in ``signoff/pending``
   * - 25
     - The amplitude loop's first window, 0.45 to 0.60 V pp, is too wide at both ends (0.60 V reads 1.52 V on the
       pair at fast, the core's row needs about 0.46 V at slow), and a PTAT reference would move the set point 26%
       from 0 to 70 C.
     - blocks vce_max or core_gain
     - 0.47 to 0.57 V pp at every corner and crossing, with a reference from the flat LO current.
     - not in the product, since both attempts were taken back out (row 22); bench ``conv``, bench ``core`` and
       ``make sensitivity`` at every corner
   * - 26
     - A loop near 100 MHz can't settle within 5 ns. At 45 degrees about 10% is left, its ringing lies on the
       100 MHz IF, and two 3 ns fits astride a ringing peak can agree and call it settled.
     - false figures in conv and trim
     - Crossover near 300 MHz with at least 60 degrees, detector and error amplifier above 1.5 GHz, settled to 0.5%
       within 5 ns with at most 10% overshoot.
     - not in the product (row 22). The attempts' bench ``loloop`` read 2.40 ns and then more than 3 ns to settle
       after the LO's start at tt, and is in the history with the loop (commit 42504a2)
   * - 27
     - After the match and the loop, the unit's own fall (about 1.5 dB from 0 to 70 C) and the supply term (0.8 dB
       at slow) still leave the trimmed gain near 7.95 dB at slow, 70 C and 2.375 V.
     - blocks the trim rows
     - A deliberate positive temperature coefficient of the gain and the supply term traced and cut to about
       0.3 dB.
     - bench ``split`` traces the supply term at slow to the LNA (0.36 dB) and the unit tails (0.27 of the core's
       0.42 dB), which follow the supply through the bias amplifier's offset. A cut to 0.62 dB stopped the trim
       bench's temperature sweep at slow and was taken back out. The unit's own fall is 0.27 to 0.73 dB, not 1.5 dB,
       and a steeper tail law has no VCE room at fast, so the positive coefficient sits in the LNA's rhigh RDEG2
       (``doc/notes/bias-tail-supply-term.md``). Bench ``trim`` prints each drift point's difference from the fit's
       value of the chosen code at 27 C and 2.5 V
   * - 28
     - Step control can't bring CI within its time, because trapezoidal integration warps 94 GHz to 94.44 GHz at
       0.4 ps and further at larger steps, so benches that read an absolute gain keep the cap. conv, trim, the
       model's chain run and five 16-code samples alone came to about 600 ns of chain transient.
     - blocks CI on slower machines
     - A budget in time points (at most 1,000,000 with codes and model, no run over 60,000). The codes bench reads
       code 0, the single slices and code 15 and builds the other codes from the slices' phasors, and the trim
       bench reads two codes and two supplies a run.
     - the cost table in ``doc/notes/simulation-cost.md``; row ``superposition`` (bench ``codes``); ``make
       fitcheck``, all 16 codes stepped against the built ones
   * - 29
     - A cascode whose base is vrf (1.45 V) still leaves about 1.61 V at tt and 1.65 V at fast on a device whose
       collector sits near vcc on an edge, such as the LO helper (2.45 V read).
     - leaves pd_edge_vce missed
     - Those cascodes take a ground-referred level of their own near 1.65 V, or the device becomes a resistor.
     - not built yet; row ``pd_edge_vce`` lists every device above 1.5 V, cascodes included
   * - 30
     - Found in simulation, not by the review: the locked corners never run the slow process hot. Full code read
       9.69 dB at slow, 2.375 V and 70 C, and the trimmed code at slow read 11.72 dB at 2.625 V and 0 C over one
       whole IF period at a 0.2 ps step, where the trim bench's 3 ns fit at 0.4 ps had read 11.48 dB.
     - fails gain_full there and trimmed_gain_high at slow
     - Rows ``gain_full_slow_hot`` and ``trimmed_gain_cold_high``, and the trim bench reads that drift point over
       a whole IF period at 0.2 ps. The IF amplifier gives 2.5 dB, so full code keeps margin over 12 dB there, and
       RDEG2 in rhigh cuts the LNA's fall with temperature.
     - bench ``conv`` at slow and 70 C, bench ``trim`` at every corner (``doc/notes/slow-process-gain.md``)
   * - 31
     - Found in simulation, not by the review: raising vrf by about 35 mV for the unit tails left voff where it
       was, so an off slice's bypass bases sat 98 to 144 mV above the RF bases, not 0.2 V. An off RF pair then
       carried 2.46% of its tail at tt, 5.71% at tt and 70 C and 9.46% at the slow process, 2.375 V and 70 C, and
       converted about as much, which row ``unit_feedthrough`` on ideal levels did not see.
     - moves the trimmed gain with temperature and process; breaks the 3% off-unit rule hot
     - Tried and taken back out: Rtap2 took 10 um from Rtap3, which held the share to 0.13 to 0.43% and the
       superposition error to 0.053 dB, but moved the slow corner's code to 9 (11.87 dB at 2.625 V and 0 C) and put
       a bypass pair at 0.369 V at 2.375 V and 70 C. Row ``steer_off_share`` (at most 1%) is missed and listed in
       ``signoff/pending``.
     - bench ``trimdrv`` at every corner, ``make crossings`` (``doc/notes/trim-driver-off-level.md``)
