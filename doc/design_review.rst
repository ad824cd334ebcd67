Design review
=============

The plan was reviewed by reading before any circuit was drawn, and a second reading of the plan
and the specification followed. Each finding below gives the case that failed, how serious it
was, what changed, and the run that now covers it. Rows found while building the first cut come
last. Runs that do not exist yet are listed in ``signoff/pending`` with the reason.

Figures in the failing-case column of R1 to R6 are the review's hand calculations on the plan,
not simulations; R7 to R15 came from a review of the first cut, which measured its figures with
its own runs. R16 to R25 came from a review of the built specification, which ran its own decks,
and their failing cases give the figures of the design before the cascodes. Figures in the
covered-by column of R1 to R15 and S1 to S11 are from the ``signoff run`` of 2026-12-25 on that
earlier design, with the core extracted, unless the row names another run. Those of R16, R17,
R19, R21 to R23 and S12 are from the ``signoff run signoff/sacupmixer.toml`` of the cascoded
design of 2026-12-25, and those of R18, R20, R24 and R25 from the ``signoff run`` of 2026-12-26
(10:07) on the shorter rails and the balanced chains that the datasheet reports, each on the extracted
core and bias block with the coil as a schematic, unless the row names another run. NF figures are estimates from the model bench, as
the specification defines them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 5 pF coupling capacitors and 100 kohm gate resistors, the resistor's noise current
       flows into the capacitor's reactance rather than the 25 ohm source leg. It adds
       Xc²/(Rg·25 ohm) to the noise factor, about 400 at 1 MHz, so the SSB NF reaches 26 dB at
       the bottom of the band. A frozen-LO ``.noise`` at RF never shows it, because the capacitor
       shorts the resistor there.
     - high
     - 20 pF coupling capacitors (16 MIM units a side, m3_2 stacked over m3_1) and 1.5 Mohm
       res_high_po gate resistors, which bring the term to about 1.7 at 1 MHz. A bypass across
       each gate resistor keeps start-up short. The model is to add the gate-network noise from
       ``.noise`` at each baseband offset and report the worst of 1, 10 and 40 MHz.
     - The model bench keeps the gate network apart at 1, 10 and 40 MHz at every corner: its
       term is 1.71 at 1 MHz and 0.02 at 10 MHz at tt. The startup bench covers the bypass.
   * - R2
     - A replica of one device on 1/16 of the switch copies only half of the pair's I·Ro,
       because the real switch carries both devices. The quad's Vgs comes out 35 mV short, each
       device runs 14 % low and the gain drops 0.65 dB at tt and about 1 dB at the slow, hot
       corner.
     - medium
     - The replica is a conducting pair in miniature: one finger of each quad device on the
       same share of the switch (1/48 of each since the quad has 48 fingers).
     - The power bench prints the quad's on-current (2.98 mA at tt), the cs low level (39.0 mV)
       and the replica's source (37.1 mV). The crossing runs (``doc/crossing.md``) print the
       same three at four more corners.
   * - R3
     - The diode-connected replica sits at about 0.9 V of Vds, while the quad's drains sit near
       1.77 V. With 770 ohm of rds each quad device draws about 1.1 mA more than the ratio says,
       and total power reaches 23.7 mW before the LO chains' crossover current.
     - medium
     - Quad L of 0.6 um (first 0.35 um, see R15), so rds is 4.6 kohm in the on state. R_ref is
       fitted by a bisection on the quad's simulated on-current at tt (3.0 mA within 1 %), not
       the replica's. The power budget counts the chains.
     - The power row at tt (22.3 mW, the extracted wiring adds 2.7 mW to the chains) and the
       quad's on-current printed by the power bench.
   * - R4
     - en only turned off the bias. With the LO still running, both chains kept switching and
       drew 5 to 8 mW, while the port table promised leakage only.
     - medium
     - The first stage of each chain is a NOR of lo and the inverted en, so with en low both
       source rails park at vdd and both pairs are off.
     - The power bench's second half (en low, LO running) prints 0.82 uA at tt.
   * - R5
     - A 35 fF LSB centred on code 4 moves the resonance only -8.6 % at code 7, against the
       ±12 % that the plan states. A high-capacitance corner with extracted routing could not be
       trimmed back.
     - medium
     - LSB of 54 fF differential (two 7.5 um square MIMs in series with the switch on, 10.5 fF
       a side from the switch when off). The fixed MIM went once the core was drawn (row S8).
     - The conversion bench prints the code 0, 4 and 7 resonances at every corner. At tt they
       are 3.19, 2.47 and 2.17 GHz, which is +29 % and -12 % from code 4.
   * - R6
     - The plan named the slow, cold corner as the worst for gain. With the bias set by R_ref,
       falling mobility and the highest Ro when hot, gm is lowest at ss, 1.62 V, 85 C.
     - medium
     - The budget names ss, 1.62 V, 85 C as the worst gain corner. Both slow corners are locked
       corners, so both are run.
     - The conversion rows at every corner.
   * - R7
     - In a frozen-LO ``.noise`` of the first cut the quad's flicker noise was 96 % of the noise
       at 1 MHz. It sits at the baseband offset and is converted like the signal, so the SSB
       estimate was about 19.5 dB at 1 MHz against 15 dB. The model bench run on the first
       cut's cells gave 19.7 dB at tt and 20.3 dB at ss_1v62_85C.
     - high
     - The quad and its replica are nfet_01v8_lvt, whose flicker at 1 MHz is about a fifth of
       nfet_01v8's in amplitude. The model keeps the quad's flicker, its white noise and the
       gate network apart (``doc/failures/quad-flicker-noise.md``).
     - nf_ssb at every corner: worst 14.4 dB at ss_1v62_85C, 12.5 dB at tt, where the flicker
       term at 1 MHz is 1.15 of a noise factor near 18. The 12 dB stretch is missed and listed.
   * - R8
     - At tt the cs nodes crossed at 0.11 V, so both pairs conducted for about 26 % of the
       period: the device-noise weight grows, the gain falls and the supply current peaks.
     - medium
     - The LO chain was resized (en PMOS four times the lo PMOS, switch PMOS 3/8 of the NMOS).
       The model takes α and c from the simulated cs waveforms with the overlap included, and
       prints the overlap and the gap where neither pair conducts.
     - The model bench at every corner: overlap 15.6 % at tt, 23.4 % at ss_1v62_85C and 7.8 %
       at ff_1v98_n40C, and a 5.5 % gap at ss_1v62_n40C. The plan's 10 % with make-before-break
       at every corner is not reached (row S6), and ``signoff/pending`` lists it
       (lo-chain-overlap).
   * - R9
     - A 0.1 V peak tone swings the drains well above the supply, beyond the 1.8 V devices'
       rating, and no row checks device voltages.
     - medium
     - The stress bench probes every MOS of the extracted core and bias block and prints the
       largest drain-source, gate-drain or gate-source voltage of the MOS on the output swing
       and of the rest, each with its worst devices. Two rows of the project's own hold them
       at ff_1v98_n40C, and ``make crossing`` and ``make datasheet`` run the same bench.
     - ``signoff sim`` of the stress bench at ff_1v98_n40C and 0.1 V peak: 2.303 V on a trim
       bank switch and 2.302 V drain-source on the quad, so stress_swing (at most 1.98 V) is
       missed and pending, and 2.033 V on the rest, within stress_other (at most 2.08 V).
   * - R10
     - The tank's noise term was taken from the frozen run at the baseband offset, where the
       coil is nearly a short, and without the conversion gain.
     - high
     - T is the tank's, load's and bank's noise at the output at f_LO plus the offset, from a
       frozen ``.noise`` at RF with the tank trimmed, over the SSB gain squared and the source's
       noise at 290 K.
     - The model bench prints T at every corner and offset: 1.12 at tt and 2.58 at
       ss_1v62_85C, at 1 MHz.
   * - R11
     - The kit's model has no gate resistance and the extraction is capacitance only, so a
       poorly contacted quad gate would add white noise that nothing sees. The same holds for
       the source rails.
     - medium
     - Quad fingers of 3.5 um contacted at both ends. The layout script prints r_g and the rail
       and route resistances from the drawn geometry and writes them beside the GDS, and the
       model adds the worst r_g to the quad's white noise.
     - ``make core``: r_g 5.06 to 5.43 ohm (r_g·gm 0.08 at 14.8 mS, 0.15 at 27.8 mS), rails
       0.21 ohm worst. The model bench prints r_gate_ohm and its term at every corner.
   * - R12
     - The quad's W·L floor of 15 um² was set for nfet_01v8. With nfet_01v8_lvt the flicker and
       the Vt mismatch both rise at that floor.
     - medium
     - W·L at least 40 um²; the quad is now 168/0.6 um, 101 um² a device.
     - lo_feedthrough at tt, 20 samples on the extracted core: worst -34.3 dBc. A run of the
       same bench on the core's schematic (``signoff sim --schematic``, no wiring) gave
       -30.9 dBc.
   * - R13
     - A switching function of only 0 and 1 carries no edge loss, so the model would read its
       gain high and its 1/c² terms low.
     - medium
     - a(t) is gm_A(t)/gm_on from the quad's DC gm against its source voltage, applied to the
       simulated cs waveform; α_d = mean(a) + mean(b).
     - ``tests/test_model.py`` (finite edges, overlap, gap) and the model bench's printed
       switching terms. model_agreement comes with the rest of the model (pending).
   * - R14
     - With en tied to vdd and a slow ramp, the bypass pulse is spent before the bias is alive.
     - low
     - The port rule stands (en low until vdd has settled). The datasheet is to state the
       longest ramp for which en may be tied to vdd.
     - The startup bench's two sequences at every corner, and the datasheet's ramp table
       (``benches/ramp.sp``): with en tied to vdd, ramps of up to 1 us settle within 5 us at
       every corner, and a 2 us ramp fails at three of them.
   * - R15
     - With an lvt quad at 120/0.35 um the two-tone IIP3 at ff_1v98_n40C was +6.9 dBm
       (``make two-tone``, schematic), 1.9 dB over the row, while the DC-sweep expression read
       about 7 dB higher. The drain side adds third order where the gain and swing are largest.
     - high
     - The quad is 168/0.6 um in 48 fingers. A constant-gm bias was tried and gained only
       0.3 dB (``doc/failures/iip3-at-fast-cold.md``).
     - ``make two-tone`` on the extracted core: +11.91 dBm at ff_1v98_n40C and +12.72 dBm at tt
       at -16 dBm per tone. The model bench's iip3 at every corner (+12.10 and +13.53 dBm there,
       by ``signoff sim``), with the drain-side terms (row S10).
   * - R16
     - At ff_1v98_n40C with the rated 0.1 V peak tone the conducting quad devices held the tank's
       swing above the supply, 2.302 V drain-source on the extracted core, at up to 4.8 mA.
     - high
     - A cascode on each output (nfet_01v8, 200/0.15 um in 32 fingers, gate at vdd) between the
       quad's drain node and the output, so the drains sit a Vgs below vdd
       (``doc/failures/device-voltages-above-supply.md``). R_ref and R_low were fitted again
       with the cascodes in place.
     - The stress bench's stress_swing row at ff_1v98_n40C: 1.241 V drain-source across the
       cascode and 1.214 V gate-drain on the quad, against 1.98 V. The datasheet gives the
       record at 0.1, 0.2 and 0.3 V peak.
   * - R17
     - The trim bank's off switches held their terminals at vdd through 50 kohm, so the MIMs
       carried the swing above the supply over a grounded gate, 2.303 V at ff_1v98_n40C and code 5.
     - high
     - An off branch's terminals sit at mid-supply, an on branch's at about 0.2 V, both from one
       res_high_po divider (90, 70.2 and 19.8 um) that en turns off. The level selectors' PMOS
       have their well on the mid level, so no body effect starves them at 1.62 V.
     - stress_swing at ff_1v98_n40C (the bank's switches at 1.822 V at most, gate-source of an
       on switch), and the planted fault ``tests/faults/bank_off_level.patch`` (off level back
       at vdd), which that row catches.
   * - R18
     - The pairs conducted together for 21.9 % of the LO period at ss_1v62_85C, where the NF
       estimate had the least margin (14.8 dB). Overlap adds all four devices' noise and none of
       the signal.
     - medium
     - The chains are balanced on the extracted core. The NOR's enable PMOS is 390 um (11.5 times
       the lo PMOS), which narrows the spread over temperature, the first-stage NMOS is 12.5 um
       and the lo PMOS 34 um, so the lo input carries 56.5 fF of gate
       (``doc/failures/lo-chain-overlap-spread.md``). The rest of the spread is left as a gap
       at ss_1v62_n40C.
     - The model bench's overlap, gap and NF at every corner: 4.7 % overlap at tt (make before
       break kept), 6.3 % at ss_1v62_85C, none at ff_1v98_n40C and a 22.7 % gap at ss_1v62_n40C.
       The NF estimate at ss_1v62_85C fell from 14.82 to 14.44 dB. The gap costs ss_1v62_n40C
       1.2 dB of gain (cg_10m 7.88 dB against 9.06 dB) and 0.14 dB of NF (11.58 dB against
       11.44 dB), both far inside their rows. The switch NMOS now sees 2.065 V at an LO edge at
       ff_1v98_n40C (2.030 V before), inside stress_other's 2.08 V.
   * - R19
     - After an en-low of 0.4 to 1.3 us en_late had not fallen far enough to arm the start-up
       pulse while the bias node had collapsed, so the gates recovered through 1.5 Mohm and 20 pF:
       9.0 us to 1 % at ss_1v62_n40C after a 0.5 us en-low, against 5 us.
     - medium
     - A 4/0.15 um NMOS on en_b empties en_late within 5 ns of en falling
       (``doc/failures/en-glitch-runt-pulse.md``).
     - The startup bench's en-low of 0.5 us with the supply steady, in bias_startup at every
       corner: 66 to 252 ns after en rises.
   * - R20
     - The low-current mode's rows were taken at tt only, and at ss_1v62_85C the mode's NF
       estimate was 15.57 dB and its gain 4.67 dB.
     - medium
     - The low bench's rows are taken at every corner (gain at least 5 dB at tt and 2 dB at every
       corner, and the specification's IIP3, NF and agreement limits), and the startup bench runs
       every sequence with lp high too. The mode's current is 0.55 of the normal one (row R24).
     - The low bench at four corners: gain 8.24 dB at tt and 5.07 dB at worst (ss_1v62_85C), IIP3
       +11.4 dBm at worst, agreement 0.67 dB at worst, NF 13.3 dB at tt, 12.7 dB at ss_1v62_n40C
       and 15.8 dB at ss_1v62_85C, which misses the 15 dB row and stands in ``signoff/pending``
       (sacupmixer:spec:low_nf_ssb) with the analysis of R24. The startup_lp bench runs the
       start-up sequences with lp high at every corner, and its low_startup row holds them to
       the bias_startup limit: 2877 to 3367 ns.
   * - R21
     - The cascode costs gain, mostly at its source node while the pairs switch, and the plan had
       budgeted 0.3 dB.
     - medium
     - The budget is 0.9 dB (1.7 dB with lp high), judged by switching transients, and R_ref is
       fitted with the cascodes in place. The trim bank's switches were widened for a unit Q of
       40 at the same time (row S12), which gained back more than the cascodes cost at most
       corners.
     - Conversion bench runs on a copy of the redrawn core's extraction with each cascode's
       drain and source joined, against the core as drawn, each at its own best code, with the
       bias block as a schematic and R_ref fitted for each: -0.34 dB at ss_1v62_85C with lp low
       and -0.82 dB with lp high, +0.07 dB at ss_1v62_n40C, +0.06 dB at tt and +0.59 dB at
       ff_1v98_n40C, where the cascodes also take the quad's output conductance off the tank.
       cg_10m_corners is 7.97 dB at worst (ss_1v62_85C). The cascodes' channel noise reaches the
       output at RF and is counted in the tank term T, which rose from 2.6 to 5.1 at
       ss_1v62_85C (the cascodes are half of the output noise that T counts there), so the NF
       estimate there rose from 14.4 to 14.8 dB.
   * - R22
     - The bank's on switches held 2.09 V gate-source over a junction forward biased by 0.1 V,
       because the outputs' common-mode dip pulled their terminals below vss, and the chains'
       inverters overshoot above vdd at the LO edges.
     - medium
     - The on level of about 0.2 V (row R17). Every MOS outside the swing is held to 2.08 V, the
       supply's maximum plus 0.1 V of switching overshoot, as the project's allowance.
     - stress_swing (1.822 V on an on switch) and stress_other (2.030 V, the chains' switch
       NMOS at an LO edge) at ff_1v98_n40C. No bank junction is forward biased; the most forward
       junction is 0.050 V on a chain's switch PMOS at an LO edge.
   * - R23
     - A fast re-arm alone let a 22 ns en-low collapse the bias while en_late only just crossed
       its threshold, so a runt pulse tied the gates to the collapsed bias node and left them
       about 5.7 us from 1 % at ss_1v62_n40C.
     - medium
     - XMR and XMPD take NOR(en, en_late), so the bias falls only once en_late is below 0.48 to
       0.55 V, and the late_b inverter (low-threshold PMOS) ends the pulse at 0.94 to 1.10 V: a
       pulse after any fall of the bias lasts at least half its full width.
     - The startup bench's en-low sweep of 10, 20, 30, 45, 60, 80 and 120 ns at every corner, in
       bias_startup: 190 ns at worst (120 ns en-low at ss_1v62_n40C).
   * - R24
     - The low-current mode had no power left to fund a larger current at its slow corner:
       17.77 mW against its 18 mW row.
     - medium
     - The shorter rails and the balanced chains saved 0.8 mW at tt in the normal mode and about
       0.3 mW with lp high, and R_low was fitted again for 0.55 of the normal current (33.9 um),
       which spends that saving: 17.78 mW with lp high at tt. The mode's NF at ss_1v62_85C falls by
       about 5.5 dB for each decade of quad current (15.8 dB at 1.21 mA, 14.4 dB at 2.15 mA in the
       normal mode), so 15 dB there needs about 0.75 of the normal current, near 19.9 mW at tt.
       No row of the mode is eased, and that row stands in ``signoff/pending``.
     - The low bench's low_power row at tt and its NF row at every corner.
   * - R25
     - The rails' 208 fF of wiring was thought to set most of the chains' overlap spread over
       temperature.
     - medium
     - Each source strip carries its own m2 island, the islands of a pair join on an m3 rail along
       the row's outer edge, and each switch segment reaches that rail with one m3 patch, so no
       plate covers the gate trunks or the drains. Each rail carries 122 fF of wiring (176 fF
       under the earlier plate). The overlap hardly moved with it (21.1 % at ss_1v62_85C, a 9.4 %
       gap at ss_1v62_n40C), because each rail also carries about 1 pF of the quad's gate-source
       capacitance. The spread comes from the NOR's series PMOS stack at the cold corner, and the
       chains were balanced for it (row R18).
     - ``signoff extract`` of the redrawn core and the model bench at tt, ss_1v62_85C and
       ss_1v62_n40C (``signoff sim``, before and after the rails). The supply power at tt fell
       from 22.1 to 21.4 mW with the rails and the balanced chains.
   * - R26
     - Ports tables named no LO drive; the datasheet's model IIP3 margin read as the
       circuit's.
     - medium
     - Both ports tables give the drive (100 ohm, 40 ps edges); both documents say the model's
       IIP3 reads above two-tone transients.
     - Reading both pages.
   * - S1
     - With en tied to vdd and vdd ramped over 20 us, the delayed copy of en tracks en, so the
       bypass pulse is spent before the bias is alive. The gates then charge through 1.5 Mohm
       and 20 pF. The startup bench run at tt with en tied to vdd on the 20 us ramp (``signoff
       sim``, schematic, before the fix) put the gates at 26 % of their final value when vdd
       reached 90 %, and at 80 % another 41 us later, against 5 us allowed.
     - medium
     - The en port must stay low until vdd has settled, and the port table says so. The startup
       bench runs that sequence (20 us ramp, en raised 0.5 us after it) timed from 90 % of
       supply, beside a fast ramp with en tied to vdd, and takes the final value from the
       operating point of the fast copy held on (a steady third copy until 2026-12-26).
     - The startup bench at every corner (bias_startup). At tt the sequenced slow ramp settles
       in 2.79 us and the fast ramp in 0.23 us (startup runs through ``signoff sim``, schematic,
       before the quad changed). The worst is now 3.24 us at ss_1v62_n40C.
   * - S2
     - One symbol c stands for two things. In the gain, gm·R_diff·c/π, c is an edge factor of at
       most 1 (about 0.9). The noise split α/c² ≈ 3 and 2γ/(c²·gm·Rs) ≈ 7 needs c near 0.57,
       that is 2/π times the edge factor. A model that puts 0.9 into the noise terms reports an
       NF too low by up to 3.9 dB (π²/4, the ratio of the two readings of c squared, for the
       terms that scale as 1/c²), and the model_agreement row compares gain only.
     - high
     - The model is to use an edge factor e in the gain, gm·R_diff·e/π, and c = 2e/π in the
       noise terms, and is to be tested on an ideal square LO, for which α/c² must be π²/4,
       2.47.
     - The model bench prints c and e apart at every corner (c 0.609 and e 0.956 at tt), and
       ``tests/test_model.py`` holds a square LO to α_s/c² = π²/4 and e = 1, a three-level
       waveform with overlap and one with finite edges to their hand values.
   * - S3
     - The sizing runs read the quad's on-current 7 % higher than signoff's benches did for the
       same sizes, so an R_ref fitted in them would leave the quad short of 3.0 mA.
     - medium
     - The project's ngspice runs set ``ngbehavior=hsa``, as signoff does, and the tables and
       sizes were made again.
     - ``make size`` fits R_ref at tt, and the power bench prints the on-current it gives under
       signoff (2.95 mA).
   * - S4
     - An NMOS-only gate-resistor bypass ran out of overdrive near the 1 V bias and left the gate
       nodes about 2 % short at the end of the pulse, to creep up through 1.5 Mohm.
     - medium
     - Each bypass is a transmission gate, so the PMOS carries the last of the charge near
       the bias. Row S5 changed the device sizes again.
     - The startup bench at every corner.
   * - S5
     - The specification's bias_startup row failed at both slow corners. At ss_1v62_85C the
       2 um bypass devices, about 22 kohm on 20 pF, left the gates 2.3 % short at the end of the
       pulse. At ss_1v62_n40C the bias node sits near mid-rail at 1.62 V, where the body-biased
       NMOS is below threshold and a standard PMOS barely conducts, and even 8 um devices left
       the gates 8 % short.
     - medium
     - 8 um bypass devices in two fingers, the PMOS the kit's low-threshold pfet_01v8_lvt at
       0.35 um. Charge injection stays under 0.5 mV on 20 pF.
     - The startup bench at every corner (bias_startup).
   * - S6
     - With the lvt quad the first-cut chain overlapped 16 % at tt and 23 % at ss_1v62_85C, and
       at ss_1v62_n40C broke before it made: for 8.6 % of the period neither pair conducted.
       The NOR's series PMOS slows most at 1.62 V and -40 C. On the extracted core the skew
       still moves by about a quarter of the period between -40 and 85 C at the slow corner.
     - medium
     - The en PMOS is four times the lo PMOS and the lo-side devices were widened within the
       lo input's gates (``doc/failures/lo-chain-gap-at-slow-cold.md``). No sizing of the
       two-inverter chain holds both the overlap and make-before-break at every corner. A chain
       interlocked with the other rail is the next step and needs its own review.
     - The model bench's overlap and gap at every corner; ``signoff/pending`` (lo-chain-overlap).
   * - S7
     - With out_p and out_n drawn as plain mirror images, each source rail coupled about 3 fF
       more to the output on its own side, 5.9 fF of LO imbalance in all.
     - medium
     - The output trunks swap sides once at the quad's centre (out_p on an m5 jumper, out_n on
       an m4 link), so the imbalance is -0.16 fF by extraction. The routes keep their length and
       via count, but the crossing uses two layers.
     - lo_feedthrough on the extracted core (-34.3 dBc worst of 20).
   * - S8
     - The extracted drains and wiring put code 4 at 2.18 GHz, 11 % low, and the lower row of
       the bank carried out_n on bottom plates, 26 fF more to vss than out_p.
     - medium
     - The bank's fixed MIM was removed and both outputs take top plates. out_p and out_n now
       carry 168.0 and 168.2 fF of extracted wiring.
     - The conversion bench's code resonances at every corner: code 4 at 2.47 GHz at tt, with
       codes 0 and 7 at +29 % and -12 %.
   * - S9
     - The extracted lo input carries 28.5 fF of wiring beside 57.8 fF of gate, 86 fF against
       the 60 fF the plan gives the LO divider's buffer.
     - low
     - None yet: the lo-side devices set the chain's edges. ``signoff/pending`` lists it
       (lo-input-load).
     - ``signoff extract signoff/core.toml`` and ``make size``'s printed gate load.
   * - S10
     - The model's first IIP3 took the paper's expression and the drain-side terms in the on
       state only. On the core's schematic at tt it read +14.2 dBm, and the expression alone
       +15.0 dBm, where the transients gave +13.0 dBm. The pairs spend about a sixth of each
       period in transition, where g3 and the source impedance leave their on-state values.
     - medium
     - The model sweeps a quad device over gate, drain and source voltage and takes every term
       along the LO cycle at each pair's simulated source voltage
       (``doc/failures/iip3-model-on-state.md``). What remains is dynamic (the source rails'
       charge at the LO's harmonics) and is not in the model.
     - The model bench's iip3 beside ``make two-tone`` on the extracted core: 0.81 dB high at tt
       and 0.19 dB high at ff_1v98_n40C.
   * - S11
     - The low-current mode (lp high) needs a switch across R_low that costs the normal mode
       nothing. At the bias end of the reference branch a PMOS switch dropped up to 226 mV at
       ss_1v62_n40C and took 22 % of the quad's current in normal mode.
     - medium
     - R_low and a 288/0.15 um PMOS sit at the top of the branch, below the enable PMOS
       (``doc/failures/low-current-switch-at-bias-end.md``). R_low's length is fitted by
       ``make size`` on the quad's on-current at tt with lp high.
     - Operating points of the bias schematic at every corner: normal mode within 0.13 % of
       the quad's current without the switch, and 0.49 to 0.51 of it with lp high. The low
       bench at tt (``signoff sim``, extracted core and bias): 17.78 mW and 7.53 dB.
   * - S12
     - The trim bank's switch had been sized for the LSB alone. One unit with its switch on gave
       a Q of 21 at tt and 14 at ss_1v62_85C (10 with the new 0.2 V on level), against the 40
       that its cell claimed, so at code 4 the bank loaded the coil's Q of 8 by about a fifth.
     - medium
     - ``make size`` runs the unit at ss_1v62_85C on the low level for a range of switch widths,
       each with the MIM that keeps the 52 fF LSB, and takes the narrowest with a Q of at least
       40: 52/0.15 um in 8 fingers with 7.95 um MIMs, Q 46.8 (``doc/failures/trim-unit-q.md``).
     - ``make size``'s printed Q of each candidate, and the conversion rows: the gain at
       ss_1v62_85C is 7.97 dB with the cascodes, against 7.17 dB before both changes.
   * - S13
     - With the cascodes' gates on vdd, the quad's drains sit near 1.1 V at ff_1v98_n40C, and a
       0.2 V peak input swings each output down to 0.94 V, so a cascode leaves saturation
       (0.05 V drain-source). The two-tone IIP3 there fell from +12.03 to +8.06 dBm at -10 dBm
       per tone, with the IM3 products rising 4.2 to 4.3 dB/dB, and the model, which holds the
       cascodes' transfer linear, reads 3.0 dB high at -16 dBm.
     - medium
     - None yet. The specification's IIP3 row, from the model, holds at every corner, and the
       transistors give +11.76 dBm at ff_1v98_n40C at -16 dBm per tone. A cascode gate bias
       below vdd, which the quad's 0.39 V of headroom at ss_1v62_85C leaves room for, is the fix
       to try.
     - ``make two-tone`` on the extracted core, the datasheet's two-tone table, and
       ``signoff/pending`` (two-tone-large-signal).
