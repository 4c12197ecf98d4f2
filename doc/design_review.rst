Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and a second time by reading the plan and the
specification. Each finding below was worked as a concrete case. The table
keeps the failing case, its severity, the fix and the test or run that covers
it. A covering run is a ``signoff run`` row unless named otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1 nH tank loaded to 30 ohm has a loaded Q below 1, so the broad
       input network places the peak and one bank LSB barely moves it.
     - Serious
     - 0.25 nH tank coil with about 3.4 pF per side, loaded by rppd to
       about 40 ohm per side, so the loaded Q is about 4.4.
     - Tank code sweep at tt, ss_cold and ff_cold: rows ``tank_steps``
       (least step at least 40 MHz) and ``tank_reach``.
   * - R2
     - Seven LSB of 2.5 % cannot reach the capacitor corners from the reset
       code, and gates driven straight from the pins invert the code sense.
     - Serious
     - LSB of about 3 % of the tank capacitance after the switch's off
       capacitance, typical part between codes 011 and 100, a set bit
       switches its capacitor in.
     - Tank code sweep: row ``tank_reach`` (both end codes pass 5.2 GHz) at
       tt, ss_cold and ff_cold, and the locked ``peak`` row at every corner.
   * - R3
     - Read literally, the four-step match needs 11 to 17 mA per side.
     - Serious
     - Step 1 takes the density at which step 2 lands on the 6 mA driver
       budget, within 0.1 dB of the NFmin floor. Whole emitters, repeated
       Nx=10 instances.
     - ``make sizing`` (four plots in the datasheet) and the locked
       ``supply_current`` row.
   * - R4
     - A signed compression figure lets a gain expansion of 1.5 dB pass.
     - Serious
     - The tran bench prints the magnitude of the gain change.
     - ``tests/test_tone.py`` feeds the measurement a known expansion and a
       known compression of 1.5 dB, and both must exceed the 1 dB limit.
   * - R5
     - ngspice's ``reset`` drops ``alter`` and ``option temp`` but keeps
       ``alterparam``, so a bench can measure other codes or another supply
       than it prints.
     - Minor
     - The search changes codes only, with ``alterparam`` and ``reset``.
       Each bench reads the codes off the trim pins, the supply off its
       source and the temperature off a bench thermometer.
     - ``tests/test_conditions.py`` checks the printed codes, supply and
       temperature of every bench against its corner and against the
       search's kept codes.
   * - R6
     - A divider ratio of 0.96 leaves the driver at 0.39 V at ss_cold and
       the cascode at 1.12 V with swing at ff_cold.
     - Minor
     - The cascode-base ratio is set from the card's Vbe of the chosen
       devices with the bond-wire drop and the swing included.
     - Headroom bench at every corner: rows ``driver_vce``, ``cascode_vce``
       and ``sink_vce``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A part is trimmed once, at 27 C. A slow part trimmed where it just
       reaches 13.5 dB loses about 1.5 dB of gm at 85 C, which a bench that
       searches again at 85 C cannot see.
     - Serious
     - The search runs at 27 C and 1.5 V and the rows are measured at the
       corner with the kept codes. The bias search asks for 15 dB: 13 dB,
       0.5 dB for the tester and 1.5 dB for temperature.
     - Every locked row at ss_cold, ss_hot and ff_cold, and
       ``tests/test_conditions.py`` (supply and temperature of the search).
   * - S2
     - About 30 pH of wiring between each coil and its capacitors detunes a
       0.25 nH tank by about 5 % and adds about 11 ohm to Re(Zin), while
       every bench joined the coils through ideal wires.
     - Serious
     - 30 pH and 0.1 ohm in series with every tank and emitter coil in the
       ``lna`` level. The emitter coil is sized with it and the fixed tank
       capacitors are centred with it.
     - ``make sizing`` and rows ``tank_reach``, ``peak`` and ``s11``.
   * - S3
     - K and delta of the differential mode cannot see the common mode, and
       no bench had a ground bond wire.
     - Serious
     - Bond wires on vss and vss_rf, K and delta of the common mode with
       25 ohm ports, and the worse mode printed. Once modelled, the common
       mode was potentially unstable (K of -13 at 2 GHz). The emitter coils
       now return to a ground pad of their own and a 30 pF, 8 ohm snubber
       damps vcc. vcasc is decoupled to vss.
     - Rows ``stability_k``, ``stability_delta``, ``stability_k_common``
       and ``stability_delta_common`` at every corner.
   * - S4
     - The ports allowed any input DC level, but the pad diodes conduct for a
       level outside 0 V to vcc.
     - Minor
     - The permitted input level is 0 V to vcc, with external blocking
       outside it. The ac bench runs at both ends.
     - Rows ``gain_input_at_vcc`` and ``s11_input_at_vcc`` beside the locked
       rows at 0 V.

Review of the changed plan
--------------------------

The fixes of S3 added a ground pad (``vss_rf``) and a supply snubber, and S1
moved the trim to 27 C. The changed plan was reviewed again by a reviewer who
had only the specification, the plan, the first review and a list of the
changes, and who worked by hand calculation from the model cards.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - vss_rf had no ESD path, so a 2 kV zap between vss_rf and any other pin
       ran through the drivers' and cascodes' junctions.
     - Serious
     - Four anti-parallel pairs of diodevss_2kv between vss_rf and vss, in
       ``lna_esd``. One pair left 8.5 V across the grounds at 1.3 A, four
       leave about 2.9 V and keep the common mode stable (K at least 2.79).
     - Row ``clamp_ground_hbm`` (at most 5 V) and the stability rows. The
       ground pair was rebuilt later for E5 and D4.
   * - T2
     - The bank switches' drains and sources would float with no DC path, so
       a set bit would leave its switch barely on.
     - Serious
     - Already in the tank: a 20 kohm rppd holds each switch node at vss.
       The list of changes given to the reviewer did not mention it.
     - Row ``bank_node_dc`` (tank code sweep, at most 50 mV).
   * - T3
     - With a search at 27 C, ``reset`` could leave the rows measured at 27 C
       while the bench prints the corner, or the search run at the corner.
     - Minor
     - The search sets 27 C after every ``reset`` and the supply through a
       parameter, and each bench reads the search's and the measurement's
       supply and temperature off the circuit.
     - ``tests/test_conditions.py`` and ``tests/test_trim.py``.
   * - T4
     - With the trim at 27 C, temperature drift joins the 60 MHz peak budget,
       which by hand reaches 60.3 MHz at ss_hot.
     - Minor
     - The drift is measured, not budgeted: every corner's ``peak`` row is
       taken at its own temperature with the codes kept at 27 C.
     - Locked row ``peak`` at every corner (worst 45 MHz at ss_cold).

Review of the first circuit and of the changed plan
---------------------------------------------------

The landed first circuit was read as netlists and bench output, and the
plan changed with it was reviewed once more by hand. The covering runs are
the ``signoff run`` of each configuration in ``signoff/`` unless named
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The search kept bias code 000 at every corner, because code 000
       already gave 15 dB at 27 C, so the trim never acted or saved current.
     - Serious
     - The bias range is placed from its top for the slowest part to be
       rescued (ss at 27 C, iref 10 % low, the mirror three sigma low), and
       the typical and fast parts then keep lower codes where the step
       allows. Design note "Bias range and mirror mismatch".
     - Rows ``gain_iref`` (iref at 90 and 110 uA at ss_hot),
       ``gain_mismatch_hot`` and ``supply_after_trim`` at every corner, and
       the kept codes that every bench prints.
   * - D2
     - The bank passed 5.2 GHz by 50 MHz at ss_cold and 32.5 MHz at
       ff_cold, so it had no reach to spare at either end.
     - Serious
     - The bank is centred with the tank coil (236 pH) on the drawn,
       extracted tank, so that its reach past 5.2 GHz is equal at ss_cold
       and ff_cold. Its largest step is 92.5 MHz, under the 95 MHz of the
       first circuit.
     - Row ``tank_reach`` (at least 25 MHz at tt, ss_cold and ff_cold; the
       centred bank holds 27.5 MHz at both ends) and ``tank_steps``.
   * - D3
     - The schematics are symbols with net labels and no wires.
     - Minor
     - Every leaf sheet is drawn with wires, signal left to right and
       supplies at top and bottom. ``lna_esd`` and ``lna_buffer`` are drawn
       by hand, and ``design/draw_cells.py`` writes the other four with
       their repeated units as wired rows. Design note "Schematics".
     - The six sheets' figures in the datasheet (``make schematic-plots``),
       netlists compared device by device before and after, and the LVS
       of the four drawn cells against the wired sheets.
   * - D4
     - No bench zaps an RF pad, so the drivers' reverse base-emitter voltage
       in a zap is unknown.
     - Serious
     - The ``esd_rf`` bench zaps the whole unpowered amplifier 14 times: each
       RF pad against vss, vcc and vss_rf and vss_rf against vss, both
       polarities. A negative pad zap drove 7.46 V of reverse Vbe into the
       drivers through the DC block, so each half of ``lna_cascode`` now
       holds an npn13G2 Nx=4 as a diode across its drivers' base-emitter
       junction. The greatest Vce of the HBTs (set by the rail clamp and
       the ground pair) and the pad diodes' reverse voltage (set by the
       upper diode's resistance) stay above their limits after three
       recorded attempts each, and stand in ``signoff/pending`` with their
       records as ``out_of_reach``. Design note "HBM zaps on the whole
       amplifier".
     - Rows ``zap_driver_reverse_vbe``, ``zap_ground_reverse_vbe``,
       ``zap_hbt_reverse_vbe``, ``zap_hbt_vce``, ``zap_hbt_vcb``,
       ``zap_vcc``, ``zap_pad_p_diode``, ``zap_pad_n_diode``,
       ``zap_ground_pair`` and ``zap_pad_diode_reverse`` at every corner.
   * - E1
     - Extraction sees no inductance, and each pH of tank loop lowers the
       peak by 9.3 MHz.
     - Serious
     - The tank is drawn with the coil's landing at the centre of each
       half's capacitors and the return planes under the strap. The drawn
       loop is estimated at 7.5 pH per side and carried in the ``lna``
       level, and the bank is centred after that. Design note "lna_tank
       layout".
     - Rows ``tank_reach``, ``tank_steps`` and ``peak``.
   * - E2
     - Single mirror instances give the driver current about 18 % sigma,
       more than a range set for the typical part can cover, and the 8 %
       step fails in many samples.
     - Serious
     - Every device of the mirror is built from repeated unit instances,
       with 12 single-emitter units per LSB, and the range is placed from
       its top.
     - Rows ``gain_mismatch_hot``, ``bias_step_mismatch`` (ten samples at
       ss_hot) and ``gain_iref``.
   * - E3
     - 0.1 ohm in series with the tank capacitors costs about 0.4 dB, and an
       emitter bus fed from one end adds about 27 pH to the emitter coil.
     - Serious
     - The tank returns on Metal5 and Metal4 planes (0.03 ohm per side), and
       the emitter bus is fed from its centre (1.2 pH and 0.067 ohm per
       side). Both estimates are series elements in the ``lna`` level.
     - Every amplifier row at every corner.
   * - E4
     - Centring between codes 011 and 100 and equal reach at both ends
       disagreed.
     - Minor
     - Only equal reach is kept, set after drawing.
     - Row ``tank_reach``.
   * - E5
     - diodevss_2kv has its VSS pin on the substrate, so the ground diodes
       with VSS on vss_rf cannot be built.
     - Serious
     - The diodes that conduct with vss_rf high are diodevdd_2kv with PAD on
       vss_rf and VDD and VSS on vss. The zap of the whole amplifier between
       the grounds then gave the drivers 3.27 V of reverse Vbe, so that side
       now has 16 units (four diodevdd_2kv with m=4), and the other side the
       well diode of one diodevdd_2kv with PAD and VDD on vss_rf, which left
       room in the common mode's stability for them.
     - Rows ``zap_ground_reverse_vbe`` (1.47 V at worst against vbe_max
       1.6 V), ``clamp_ground_hbm`` and the stability rows.

Review of the drawn core and the model
--------------------------------------

The drawn core and the model were run again from a clean clone and read as
layout scripts, extracted netlists, model code and bench output. ngspice's
own S-parameter analysis reproduced the benches' S11, NF and gain at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Each buffer follower carried 2.03 mA through the PCell's 0.44 um
       Metal1 collector strap with no Via1 (4.6 mA/um against 1 mA/um), and
       the sink links, output trunk and vcc bar were 1.7 to 3 times over.
     - Serious
     - Via1 along every collector strap of ``lna_buffer`` onto Metal2 bars
       (1.5 um for a follower, 0.8 um for a sink), vcc on 1.5 um of Metal3.
       Every DC branch of the four drawn cells is tabled against the kit's
       limits at bias code 111. The Qb and Qv collector lines of
       ``lna_bias`` were widened from 0.24 to 0.46 um.
     - ``make branch-currents`` and the tables in the layout notes; row
       ``buffer_loss`` (-0.483 dB at ss_hot, extracted).
   * - F2
     - The project's LU.b measure took the npn13G2 cells' uncontacted p+
       rings as ties, so lna_bias had 135 N+ areas beyond 20 um, the worst
       at 115 um.
     - Serious
     - A tie is now contacted pSD Activ on the substrate, counted within
       6 um of its contact (LU.d1), with known-answer cases. Contacted ptap1
       strips run through the bias array.
     - Rows ``latchup_tie_distance`` and ``latchup_violations`` on the four
       cells, ``tests/test_rules.py``.
   * - F3
     - 20 mV of 10 MHz ripple gave AM sidebands at -41 dBc at tt, through
       the bias path.
     - Serious
     - See G1 and G2.
     - See G1 and G2.
   * - F4
     - A tank coil 5 % high at ss or 5 % low at ff leaves the peak 80 to
       90 MHz away at an end code, and the search kept it silently.
     - Moderate
     - The search of the benches and the model's trim flag a part whose
       kept code is an end code with its peak more than 60 MHz from
       5.2 GHz, and the datasheet tells the tester to reject it and states
       each corner's coil reach. The bank itself is unchanged, since three
       bits and a 60 MHz window set that reach.
     - ``trim_out_of_range`` printed by every trimmed bench and by the
       ``model`` bench, with its figures ``trim_reach_coil_high_pct`` and
       ``trim_reach_coil_low_pct``; ``tests/test_trim.py`` and
       ``tests/test_model.py``.
   * - F5
     - The p side of each bank switch took both outer strips, so the p
       switch nodes carried 1.5 to 4.7 % more capacitance.
     - Minor
     - Each switch is one device with an odd finger count (15, 7 and 5),
       so each side takes one outer strip, with its on-resistance within
       0.1 %. The p and n switch nodes now differ by 0.14 fF at most.
     - ``signoff run signoff/lna_tank.toml`` (row ``bank_step``), the p and
       n capacitance table in the tank's layout note, rows ``tank_reach``
       and ``tank_steps``.
   * - F6
     - The model's spread grid added -10 to +10 % to a corner's capacitors,
       which the kit's corner had already moved by 10 %.
     - Serious for the datasheet
     - The grid moves the capacitors from -10 to +10 % of their typical
       value at every corner, using the corner's MIM density read from the
       kit's cap corner file.
     - ``model`` bench figures ``trim_residual_mhz``, ``trim_share_pct`` and
       ``mim_density_ratio``; ``tests/test_model.py``.
   * - F7
     - The model's IIP3 was about 1.1 dB above a two-tone transient.
     - Moderate
     - A two-tone transient of the whole amplifier is a make target, and
       the datasheet prints both figures with the model's error. The model
       still neglects the second-order products fed back at the difference
       and double frequencies.
     - ``make two-tone``: -7.31 dBm at tt against the model's -6.07 dBm
       (datasheet, "What is not covered").
   * - F8
     - The model's peak-gain agreement holds by construction, and its
       approximations were not compared.
     - Minor
     - The datasheet and the model's note say what the model is and which
       figures are approximations. The model bench prints its noise figure
       against the whole amplifier's.
     - Row ``model_nf_agreement`` (at most 0.25 dB) at every corner.
   * - F9
     - With trim pins driven by logic on the chip's vss, the ground
       pair's capacitance made the emitter return capacitive, giving a
       common-mode K of -0.18 near 10 GHz.
     - Serious
     - 20 ohm rppd across the pair.
     - Rows ``stability_k_common``, ``stability_k_common_logic_pad``,
       ``make crossings``.

Review of the plan for the repairs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Decoupling the PMOS mirror's gate alone leaves about -40 dBc, because
       vcasc hands the cascode bases nearly all of the ripple.
     - Serious
     - Not built yet. A flipped voltage follower on a filtered divider tap
       was tried on copies of the schematic (design note "Supply
       rejection").
     - Open item ``supply_rejection``.
   * - G2
     - Driver current is the wrong measure for -60 dBc, and an AC analysis
       cannot give the sideband.
     - Serious
     - Rows on the gain itself: its change for vcc 20 mV up and down, and
       the sidebands of a -40 dBm tone under 20 mV of ripple at 10 and
       100 MHz from a transient with an exact window.
     - Open item ``supply_rejection``; the rows come with the fix.
