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
       about 40 ohm per side, loaded Q near 4.5.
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
