Design review
=============

The plan was reviewed before any circuit was drawn, against the requirements and the plan alone.
Each entry below is a failing case that the review showed by hand arithmetic or a short run of the
loop equations, with the fix taken into the plan and the bench or run of this project that covers
it. No limit was eased for any of them. Entries DR1 to DR10 come from the first review and DR11 from a
second reading of the plan. DR12 to DR16 come from a review of the plan for drawing, the model and
the decimator, after the first build, and DR17 from building the model. DR18 to DR28 come from the review of the built design and of the plan for its next stages. DR24a to DR24c come from the layout review of the cells drawn after DR24. The repairs that followed
the review of the first build are listed after them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - With 50 kohm switches, Cs1 in series with the reference and summing-node switches makes a
       200 ns pole in p2, and 0.1% settling then takes 1.38 us with an ideal OTA against the 1.0 us
       settling row.
     - blocking
     - The p2 transfer and reference switches of sw1 are sized for 10 kohm or less at ss, -20 C,
       1.08 V, a 40 ns pole. 50 kohm stays the row for every other switch.
     - ota1_step drives its step through Cs1 and the sw1 switches. switches prints
       ron_transfer_max_kohm apart from ron_max_kohm.
   * - DR2
     - Non-overlap and delayed phases built from chains of kit delay cells need about 860
       MOSFETs, which makes one modulator clock 4 to 9 CPU-seconds and CI several times too long.
     - blocking
     - Non-overlap of at least 3 ns and delays of at least 2 ns at ff_hot come from kit gates
       loaded by cap_cmim. The clock generator first had 174 MOSFETs, over the planned 100, because
       the 4-clock reset needed three kit flip-flops of 32 each. It has 92 since DR18 and DR26.
     - clkgen_timing prints non-overlap and the p1d and p2d delays at ff_hot and ss_cold. The
       README gives the device count of the flattened modulator.
   * - DR3
     - A reset that shorted Ci1 and Ci2 let each summing node follow its output to 0.55 V. At ss,
       -20 C, 1.08 V the input pair's tail then needs about 1.10 V, the tail drops out and the OTAs
       latch for about five clocks.
     - serious
     - During rst, with the OTAs biased, every summing node is tied to vcm and the two outputs of
       each OTA are shorted together. Ci keeps its common-mode charge and is never shorted across.
     - cm_start prints the summing-node common mode and the tail headroom of OTA1 at the end of the
       first p2 after rst.
   * - DR4
     - The pair runs in weak inversion from a fixed 1 uA, so gm falls about 16% at 85 C while the
       slow MIM is 10% larger. A 5 MHz GBW at tt becomes 3.8 MHz at ss_hot and the step takes about
       0.94 us against the 1.0 us row.
     - serious
     - OTA1 is sized at ss_hot for 5 MHz GBW, 2 V/us slew into its load and 60 degrees of phase
       margin at every corner.
     - ota1_step at ss_hot prints slew and linear settling apart. ota1_loop prints GBW. supply at
       tt.
   * - DR5
     - The noise budget left out OTA1's white noise sampled at the end of p2 and folded into the
       band, about 5.8 uVrms, so the estimate read about 13 uVrms where the total was 14.5.
     - serious
     - Cc1 = 2 pF and an input pair of 250 um2 or more each. The estimate adds the folded term
       from the white density of the same .noise run and the closed-loop bandwidth.
     - noise at every corner prints the kT/C, in-band and folded terms. A pytest case checks the
       folded term against its closed form.
   * - DR6
     - With a1 = c1 = a2 = 0.5, x2 reaches 2.3 and 4.8 reference units at 0.8 and 0.9 of full
       scale, beyond the 0.35 V of output room at 1.08 V, and a model without output limits would
       report clean conversion.
     - serious
     - The loop design scales c1 and a2 down (x2 peaks at 0.46 units at 0.8 FS with the designed
       NTF). The input range is 0.8 FS. The model takes each OTA's output limits from its swing
       bench at the same corner.
     - transfer at tt with its 0.2 V steps. `make model-runs` compares the recovery from 1.0 FS to
       0.5 FS and a 0.9 FS point at ss_cold between the model and the transistors
       (doc/model_runs.md).
   * - DR7
     - In the p2 state held for .ac and .noise, the summing nodes and the CMFB control node touch
       only capacitors and gates. A control node pulled near 0 V rails both outputs, and .ac then
       reads a high phase margin from a railed amplifier.
     - serious
     - Each such node is held at its settled voltage in the bench, through a 1e15 H inductor
       rather than the planned 1 Tohm, whose drop under the pair's gate current was volts. An
       unsolved operating point fails the run. The loop benches print output common mode and every
       current source's headroom, and fail when the amplifier is railed.
     - ota1_loop and ota2_loop at every corner. A pytest case feeds the loop measurement a railed
       operating point and expects a failure.
   * - DR8
     - A sinc3 at R = 128 has a gain of 2^21, so 22-bit words wrap at full scale, and a bitstream
       frozen at 1 while en is low wraps too.
     - serious
     - Words wide enough for the gain, the filter held clear while the synchronised en is low, and
       valid low until the filter has flushed. The word width now follows from R = 32 (DR11).
     - sinc3_bench, against unbounded integers, with bs held at 1 and at 0 and frozen while en is
       low.
   * - DR9
     - About 300 MOSFETs cost 2 to 2.6 CPU-seconds a clock, so the plan's clock count took about
       31 minutes on 8 cores and a fault aimed at a long bench doubled CI.
     - serious
     - model_agree compares one 128-cycle window. Faults are aimed at short benches. The per-clock
       cost is measured and recorded.
     - The README records the CPU cost of a 35-clock run (4.7 CPU-seconds a clock) and the whole
       CI time (52 minutes, over the 30 aimed at).
   * - DR10
     - The switches row was measured at the ends of each node's range, where a transmission gate
       at x1 conducts best. Near 0.55 V at ss, -20 C, 1.08 V its resistance is about three times
       the end value.
     - minor
     - Each switch is swept in 10 mV steps over its node's whole range and the largest
       on-resistance is printed.
     - switches at ss_cold.
   * - DR11
     - A sinc3 at R = 128 gives words at 2 kS/s, whose Nyquist frequency is the 1 kHz band edge.
       A 900 Hz tone is 9.3 dB down and a 1.1 kHz tone folds onto 900 Hz only 5 dB below it, so no
       later filter can repair the words. Every row passed, because the DC rows use bitstream means
       and sndr is taken at full rate.
     - serious
     - R = 32: 17-bit words at 8 kS/s, 0.7 dB down at 1 kHz, valid from the fourth word after
       enable. A sinc3_bench case is to check the amplitude of a 1 kHz tone.
     - sinc3_bench, with cases of bs held at 1 and at 0 for twelve frames, en low with bs frozen,
       enable at every phase of the frame, and the droop of a 1 kHz tone (0.668 dB against
       0.673 dB).
   * - DR12
     - At the first build's cost less 40%, the transistor rows alone take about 4,800 modulator
       clocks, 29 minutes on 8 perfectly packed cores, before extraction and the other benches. The
       480-clock transfer run is a floor on the wall time.
     - serious
     - The modulator runs take trapezoidal integration with a 100 ns step cap and go on in one
       ngspice process with a snapshot every 4 clocks, restarting only after an abort. The bench
       loads bs with a kit inverter in place of a flip-flop (30 fewer MOSFETs a run), the offset
       window is 64 cycles, and signoff runs one worker more than cores so that transfer starts with
       the dc runs. OTA1's extraction is simulated with its fingers joined into the schematic's 24
       devices, and the layout fault is aimed at LVS. clkgen has not shrunk: the 4-clock reset needs
       three kit flip-flops. A counter on smaller flip-flops of the project's own let rst rise again
       in two modulator runs of one sign-off and was dropped, as were looser integration tolerances, which made the
       runs abort several times each at the ss corners (design failures).
     - `make cost` (time points and Newton iterations) and the time of .ci/run, both in the README.
       The caps1 layout fault is caught by LVS.
   * - DR13
     - The loop benches took each current source's headroom from device parameters, which an
       extracted OTA1 renames and splits, and the noise estimate read Cs1 from a netlist that now
       holds dummies and wiring.
     - serious
     - Every current-source node and the CMFB control node are labelled in the layout. Headroom is
       the labelled node voltage against the vdsat of a replica of the schematic's device in the
       bench, at the same corner. Cs1 comes from the design.
     - ota1_loop and noise on the extracted OTA1 at every corner. tests/test_probes.py resolves every
       probe of the benches against the labels of the drawn cells.
   * - DR16
     - With OTA1 and caps1 extracted alone and their estimated loads dropped, the wires from caps1
       to OTA1 would count nowhere. The timing table also put Cs1's top plate on the reference.
     - minor
     - Estimated loads on the top-level nets between cells stay in the modulator; only those inside
       a drawn cell go. The bottom plate of Cs1 takes the reference.
     - cells/modulator.sp keeps its inter-cell loads. LVS of caps1 fixes the plates.
   * - DR14
     - The model carried kT/C and OTA1's folded white noise but not OTA1's in-band flicker and white
       noise. At the plan's budget it would print 79.1 dB against an honest 77.8 dB, and with the
       noise estimate at its 20 uVrms limit 79.1 dB against 74.1 dB, a false pass of the stretch row.
     - serious
     - The model injects kT/C of Cs1 at the corner's temperature, the folded term, and OTA1's
       in-band noise as a 1/f part and a white part from the densities that the noise bench prints
       at the same corner, each from a seeded generator whose seed the run prints. model_tone
       measures the model's input-referred noise at zero input and fails when it is more than 1 dB
       from the noise bench's total.
     - model_tone at every corner prints sndr_db, model_noise_uvrms and noise_diff_db.
       tests/test_model.py checks the generators' in-band totals and the 1/f slope.
   * - DR15
     - The model stopped at output limits and slewed at a rate that no simulation gave: no bench
       drove an OTA to its limits, and none gave OTA2's slew. Overload recovery would have rested
       on assumed numbers.
     - minor
     - ota1_swing and ota2_swing drive each integrator through its own switches and capacitors into
       its limits in both directions, and give the slew rate and the limits that the model takes.
     - model_tone and model_agree print the limits and slew rates that they used. make model-runs
       compares the recovery from 1.0 FS and a 0.9 FS point at ss_cold with the transistors.
   * - DR17
     - The model's SNDR is set by its noise. With the block figures of tt it stays above 72 dB unless
       OTA2's gain falls under about 15 dB, OTA1's limits under ±0.4 V, OTA1's slew under
       0.15 V/us or the in-band noise doubles, so realistic slips in the OTAs either leave the row
       met or stop a block bench.
     - minor
     - The planted circuit fault for the model is a bitstream latch fed from the comparator's
       complement, which moves model_agree from 0.05% FS to 99.95% FS at tt. The block figures do
       not see it, so the model's own mean is unchanged. Against DR9, this fault reruns a modulator
       run of 160 clocks at each of the four corners, about 640 clocks more in every sign-off run.
       Under DR27 the same slip is caught by bitstream_polarity in clkgen_timing, without a
       modulator run.
     - The clkgen_bs_inverted fault entry. Design failures, "model: a planted slip for the sndr row".

   * - DR18
     - CI took 52 to 58 minutes and 262 CPU-minutes on 8 cores, past what a 2-core machine can land
       in 120 minutes. The 297-MOSFET modulator cost 406,000 device evaluations a clock (MOSFETs
       times Newton iterations), 174 of its MOSFETs in clkgen, and the bitstream-latch fault reran
       four 160-clock modulator runs.
     - serious
     - clkgen has 92 MOSFETs on two static flip-flops of its own and a 2-clock reset (DR26), the
       modulator 213. Trapezoidal integration (1,290 Newton iterations a clock, 277,000 device
       evaluations) and gear at trtol 20 (1,384 and 297,000) each flipped the clock generator's
       flip-flops in one step. With estimated wire loads inside the clock generator and gear at
       trtol 14, a clock at tt takes 1,368 Newton iterations, 294,000 device evaluations with the
       bench's inverter on bs, within the 300,000 aimed at. No planted fault runs a modulator
       transient, the block benches inside the model benches are shorter, model_agree and
       model_states share the dc benches' runs, Verilator builds go through ccache, and the
       analog configurations run beside the models configuration. `.ci/run` on commit f985b2e
       took 1359 s and 162.1 CPU-minutes (1444 s and 172.8 on commit 6130227, with the same work).
     - `make cost` prints device evaluations a clock. `.ci/run` prints its wall and CPU time, and
       the README gives both from the run that made its figures.
   * - DR19
     - model_agree at +0.15 V cannot fail for a working model. The loop falls into a period-8
       pattern there and every 64-cycle boxcar of the window holds whole periods, so large errors
       in a1, c1, a2 or the noise left the mean within one bit.
     - serious
     - The locked row stays. model_states runs the model without noise and the transistors at
       -0.09 V from the same enable and compares them cycle by cycle: decisions matched, the
       largest x1 and x2 differences over the matched cycles and the RMS of each over 63 cycles,
       with limits reasoned from what the model leaves out. model_range holds the model's DC error
       at ±0.4 and ±0.8 FS. No circuit slip was found that moves a model figure enough to fail a
       reasoned model row at tt, and that fault stays on the pending list with the eight slips
       tried.
     - model_states at tt, tests/test_model_states.py with a swapped sign, a factor of 2 and a
       one-cycle slip. Design failures, "model: a planted slip for a model row at tt".
   * - DR26
     - A 100-MOSFET clock generator leaves room for about a 2-clock reset, while the 4-clock reset
       was the plan's choice for the start-up of the bias and the CMFB, and cm_start samples clocks
       20 to 40, after the latch-up of DR3 would have passed.
     - serious
     - start_summing_cm and start_tail_headroom read the summing nodes' common mode and OTA1's tail
       headroom at the end of the first p2 after rst. With rst of 1 clock the summing nodes reached
       1.04 V at ss_cold with 1.3 mV of tail headroom, the DR3 latch-up. From 2 clocks on every
       corner held both rows, so rst lasts 2 clocks. The earlier own counter's second reset was a
       numerical flip of a latch in one time step, not a circuit fault.
     - cm_start at the four corners, clkgen_reset (rst rises after the count and the count with en
       rising while clk is high) at the four corners, `make startup` with en at five phases of clk,
       outside CI (doc/startup.md). Design failures, "clkgen: the second reset was a numerical flip".
   * - DR27, DR28
     - At 300,000 device evaluations a clock alone CI would still take about 40 minutes, because
       the planted faults ran modulator transients and every model bench first ran about 316 s of
       block benches. A 40-clock reset row inside clkgen_timing would add to every model bench.
     - serious
     - The bitstream-latch fault is caught by bitstream_polarity in clkgen_timing. The comparator
       ramp and the swing benches take about a fifth of their Newton iterations, and clkgen_timing
       about 29%. The reset row has its own deck, clkgen_reset.
     - `.ci/run`'s printed wall and CPU time. Design failures, "model: comparator and swing
       benches".
   * - DR20
     - The loop benches held each OTA in p2 only. In p1 OTA1 holds x1 through Ci1 alone, its
       feedback factor rises from 0.54 to 0.73-0.77 and its phase margin falls to 58.0 deg at
       ff_hot (63.1 in p2), against the design target of 60 deg.
     - serious
     - ota1_loop and ota2_loop hold each OTA in p2 and then in p1 and print both, with project
       rows of 55 deg on the p1 differential and common-mode margins at every corner. The drawn
       OTA1 reads 58.0 deg in p1 at ff_hot and 57.8 deg at ff, 85 C, 1.08 V. 10% more nulling
       resistance gives 61.6 deg with the same settling, 4 pF of Cc gives 74.6 deg but settles in
       1.02 us at ss_cold. The longer resistor does not fit the drawn cell and waits for OTA1's
       redraw.
     - ota1_loop and ota2_loop at the four corners and the seven crossings. Design failures,
       "ota1: phase margin in the sampling phase".
   * - DR21
     - sinc3_reset started rst_n at 0 with no edge, so the asynchronous reset first acted at the
       first clk edge, and word and valid were unknown from 976 ns with no check firing.
     - moderate
     - rst_n starts at 1 and falls at 1 ns, the outputs are sampled every 10 ns from 2 ns and at
       every change, and word and valid must be 0 while rst_n is low (sinc3_reset_clear). The
       planted word_not_reset slip gave 1,367 unknowns. The enable cases now put the clear at
       every frame phase.
     - sinc3_reset, its faults. Design failures, "sinc3_reset: the reset first acted at a clock
       edge".
   * - DR22
     - The decimator had only seen the ideal loop's bits, so its bit polarity, the edge at which it
       samples bs and its first valid word after rst rested on prose.
     - moderate
     - dc_pos and dc_neg run their transistor bitstream, taken at every rising clk edge, through
       rtl/sinc3.sv in Verilator and print the worst valid word's error and the clock of the first
       valid word (130 clocks after en, 128 after rst). sinc3_bench adds the model's bitstream at
       a DC level and a tone. A lint-free slip, the combs loaded at phase 30, is caught by the
       comparison, and lint warnings are a row of their own.
     - dc_pos_words, dc_neg_words and the first-word rows at the four corners; sinc3_bench and its
       faults.
   * - DR23
     - The noise estimate's terms were each wrong and cancelled: the in-band OTA term was referred
       through a gain without the pair's gate capacitance (14 to 22% high), and the folded term took
       the lowest white density over a one-pole bandwidth (5.4 against 6.9 uVrms at tt).
     - moderate
     - The noise bench reads the divider from OTA1's first-stage outputs to its summing node at
       every frequency (0.94 to 1.01 pF a pair device), and from its outputs for the second stage's
       sources, and folds OTA1's own density over the closed loop. The in-band and folded terms agree
       with a summing-node .noise within 0.002% and 2.7% at the four corners.
       The SNDR's band starts at 7.8 Hz on its 65,536-clock record, and sndr_from_1hz holds the
       same tone over 524,288 clocks from 0.98 Hz.
     - noise at the four corners with noise_summing_inband, _folded and _total; tests/test_noise.py
       on synthetic densities. Design failures, "noise: terms that cancelled".
   * - DR24
     - Layout: caps1's p and n top-plate straps crossed the other side's plates (gp-gn 49 fF, 79 fF of
       p-to-n coupling in p2), OTA1's summing-node pins sat beside the output tracks, vctl ran 61 um
       beside ph2 (6.7 fF, about 11 mV of common-mode kick each edge), the input pair had no guard
       ring (its farthest p+ 19.1 um from a well tie against LU.a's 20 um), caps1 had no substrate
       tie, and OTA1's p1 phase margin was 58.0 deg at ff_hot.
     - moderate
     - caps1 holds one side's units to a column, with vss lanes between the p and n buses and a
       substrate tap ring (gp-gn 6.6 fF, 13.2 fF of p-to-n coupling in p2, extracted). OTA1 and
       OTA2 come from one script, layout/ota.tcl, with k = 1 and 1/4: the summing nodes leave the
       edge that faces caps1 between vss shields, vctl lies two quiet tracks from ph2 (0.24 fF),
       a tail-tied n+ ring and a vss p+ ring surround the pair, the pair and loads end alike, and
       the nulling resistors are 165 um long (p1 phase margin 61.8 deg at ff_hot, extracted).
     - caps1_ratio with its coupling figures, ota1_gain and ota2_gain, DRC and LVS of each cell;
       ota1_loop and ota2_loop on the extracted cells. Design failures, "Layout: OTA1 and OTA2"
       and "Layout: capacitor arrays and switches".
   * - DR24a
     - Layout review of the comparator: the first LVS-clean drawing tripped near -5 mV, because
       full-width tracks left outa and outb 6 fF apart, clk ran beside dib only and one vdd link
       ran beside outb. 0.22 fF on dib alone moves the trip by about 2 mV.
     - moderate
     - Tracks reach only their own vias, clk runs between outa and outb, vdd is linked at both
       ends, and the inner nodes' metal spans the same heights on both sides (outa and outb within
       0.1 fF, trip +0.25 to +0.5 mV extracted).
     - cmp_offset on the extracted cell at the four corners (1.5 mV max).
   * - DR24b
     - Layout review of the bias: a mirror drawn apart from its diode takes the gradient as error,
       and the end fingers of a row see other edges than the inner ones.
     - minor
     - The diode and both mirrors share one row of common-centroid fingers between vdd dummies,
       and each nmos diode has a vss dummy at both ends.
     - bias_mirror on the extracted cell at the four corners (5% max; 2.2 to 3.5%, the same as the
       schematic, set by the mirrors' drain voltages).
   * - DR24c
     - Layout review of caps2, sw1 and sw2: the schematic's bottom-plate estimates of caps2 were
       ideal elements that LVS refuses, and unequal drain areas or wiring at the summing-node
       switches would make their charge injection differential.
     - minor
     - caps2 is a common centroid inside a dummy ring and a tap ring, whose extraction carries the
       bottom-plate parasitics. sw1 and sw2 mirror their p and n sides with equal drain areas (gp
       1.61 against gn 1.48 fF of wiring to vss in sw1, 1.08 against 1.05 fF in sw2).
     - caps2_ratio, sw1_ron and sw2_ron on the extracted cells at the four corners, and every
       modulator row with all eight cells extracted.
   * - DR25
     - The flow replaced the kit's make_tracks.tcl and fastroute.tcl and dropped decap cells while
       the docs called it the stock flow, its slacks came from an own report that reads no maximum
       slew, capacitance or fanout, and the decimator's power was estimated nowhere.
     - minor
     - The flow takes the kit's fastroute.tcl and fill list. Its own make_tracks.tcl stays, because
       the kit's swaps the pitches of the two layer directions against the kit's LEF and tripled
       the detailed routing time. The flow's own counts of slew, capacitance and fanout violations
       are rows of 0. `make power` runs the routed netlist in Icarus on the model's -6 dBFS
       bitstream and takes the flow's power report from that activity.
     - sinc3_flow. The datasheet's power table. Design failures, "sinc3_flow: the kit's routing
       tracks".

Repairs after the first build
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - case
     - repair
     - covered by
   * - The loop ratio 0.3 came from an out-of-band gain rule that guards loops of third order and
       up.
     - design/loop.py takes the ratio of best mean SQNR over eight tones whose peaks fit the OTA
       room, 0.5. c1 = a2 = 0.25 and OTA2's k was computed again (0.26, fingers stay at 1/4).
     - tests/test_loop_design.py, and every modulator row with the new caps2.
   * - Every modulator clock was capped at a 10 ns step, and CI took 52 minutes.
     - See DR12.
     - The README's cost and CI time.
   * - ota1_step printed a slew time of 0.02 us, read from the recovery after the switch kick.
     - The kick, the 20% to 80% slew rate, the slew time and the overshoot are printed apart. The
       overshoot comes from the second stage's slew limit and is described in the design failures.
     - tests/test_ota_post.py with a synthetic kick, ramp and exponential.
   * - Comments stated what the netlist does not (load area, OTA2's load sum, the cost target, the
       stepped clock edges).
     - Corrected in the cells, the Makefile and the harness.
     - Read in the files.
   * - The README gave figures without saying whether they came from the schematic or the layout.
     - Each row of the results table names its source and run.
     - README.
   * - A run in which the enable synchroniser flipped and reset the loop again for six clocks
       passed every measurement.
     - Every modulator bench saves rst, and its measurement fails when rst rises again after it
       has fallen.
     - tests/test_modulator_post.py, which plants a second reset in each measurement.
   * - The README named `make layout` and `make plots`, which the Makefile did not have.
     - Both targets were added. `make layout` writes the same `.mag` files as those committed, apart
       from Magic's timestamps.
     - `make layout` was run once with the sources of commit ab8112f.
   * - pydsm, the cross-check of the loop design, comes only as source and stops its build for want
       of the cblas headers.
     - `.ci/run` installs libopenblas-dev with apt, and pydsm is in the test requirements.
     - tests/test_pydsm.py in every CI run.
