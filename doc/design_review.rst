Design review
=============

The plan was reviewed by reading before any circuit was drawn, and a second reading of the plan
and the specification followed. Each finding below gives the case that failed, how serious it
was, what changed, and the run that now covers it. Rows found while building the first cut come
last. Runs that do not exist yet are listed in ``signoff/pending`` with the reason.

Figures in the failing-case column of R1 to R6 are the review's hand calculations on the plan,
not simulations. Figures in the covered-by column are from the schematic, in the ``signoff run``
of 2026-12-24, unless the row names another run. Nothing is extracted yet.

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
     - The sizes are in the bias cell now. The model bench, with NF at 1, 10 and 40 MHz at every
       corner, is not built yet and is listed in ``signoff/pending`` (nf_ssb). The startup bench
       covers the bypass.
   * - R2
     - A replica of one device on 1/16 of the switch copies only half of the pair's I·Ro,
       because the real switch carries both devices. The quad's Vgs comes out 35 mV short, each
       device runs 14 % low and the gain drops 0.65 dB at tt and about 1 dB at the slow, hot
       corner.
     - medium
     - The replica is a conducting pair in miniature: two single fingers of the quad device on
       one finger of the 32-finger switch (1/32 of each).
     - The power bench prints the quad's on-current (2.95 mA at tt), the cs low level (40.3 mV)
       and the replica's source (36.9 mV). The crossing run at the slow, hot, low-supply corner
       comes with the corner work.
   * - R3
     - The diode-connected replica sits at about 0.9 V of Vds, while the quad's drains sit near
       1.77 V. With 770 ohm of rds each quad device draws about 1.1 mA more than the ratio says,
       and total power reaches 23.7 mW before the LO chains' crossover current.
     - medium
     - Quad L of 0.35 um, so rds is 2.8 kohm at 0.9 V in the on state. R_ref is fitted by a
       bisection on the quad's simulated on-current at tt (3.0 mA within 1 %), not the
       replica's. The power budget counts the chains.
     - The power row at tt (17.4 mW) and the quad's on-current printed by the power bench.
   * - R4
     - en only turned off the bias. With the LO still running, both chains kept switching and
       drew 5 to 8 mW, while the port table promised leakage only.
     - medium
     - The first stage of each chain is a NOR of lo and the inverted en, so with en low both
       source rails park at vdd and both pairs are off.
     - The power bench's second half (en low, LO running) prints 0.31 uA at tt.
   * - R5
     - A 35 fF LSB centred on code 4 moves the resonance only -8.6 % at code 7, against the
       ±12 % that the plan states. A high-capacitance corner with extracted routing could not be
       trimmed back.
     - medium
     - LSB of 54 fF differential (two 7.5 um square MIMs in series with the switch on, 10.5 fF
       a side from the switch when off), with the fixed MIM reduced to match.
     - The conversion bench prints the code 0, 4 and 7 resonances at every corner. At tt they
       are 3.13, 2.42 and 2.12 GHz, which is +29 % and -12 % from code 4.
   * - R6
     - The plan named the slow, cold corner as the worst for gain. With the bias set by R_ref,
       falling mobility and the highest Ro when hot, gm is lowest at ss, 1.62 V, 85 C.
     - medium
     - The budget names ss, 1.62 V, 85 C as the worst gain corner. Both slow corners are locked
       corners, so both are run.
     - The conversion rows at every corner.
   * - S1
     - With en tied to vdd and vdd ramped over 20 us, the delayed copy of en tracks en, so the
       bypass pulse is spent before the bias is alive. The gates then charge through 1.5 Mohm
       and 20 pF. The startup bench run at tt with en tied to vdd on the 20 us ramp (``signoff
       sim``, schematic, before the fix) put the gates at 26 % of their final value when vdd
       reached 90 %, and at 80 % another 41 us later, against 5 us allowed.
     - medium
     - The en port must stay low until vdd has settled, and the port table says so. The startup
       bench runs that sequence (20 us ramp, en raised 0.5 us after it) timed from 90 % of
       supply, beside a fast ramp with en tied to vdd, and takes the final value from a copy
       that holds its operating point.
     - The startup bench at every corner (bias_startup). At tt the sequenced slow ramp settles
       in 2.79 us and the fast ramp in 0.23 us (startup runs through ``signoff sim``, schematic).
       The worst, in the ``signoff run`` of 2026-12-24, is 3.05 us at ss_1v62_n40C.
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
     - The model is not built yet. The rule and its test stand in ``signoff/pending``
       (model-noise-edge-factor).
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
