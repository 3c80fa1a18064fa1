Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through it at the worst corner. A second reading of the plan added cases P1 to
P4, and a review of the first circuit added cases 13 to 18. Cases D1 to D6
were found in the sign-off runs of the drawn pixel, of its array and of the
calibration. Reviews of the drawn pixel, of the array plan and of a first
VCAS regulator plan added cases 19 to 34. Each row names the bench, row or
test that would show the fault if it came back. A row marked pending is not
built yet and stands in the pending list.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A sink switched at its source refills its own channel (about 11 fC)
       from STORE after every pulse, against a 0.8 fC packet.
     - critical
     - Mdis runs continuously and is steered at its drain by two matched
       cascodes, so only a small cascode channel moves.
     - ``packet_width`` bench, row ``zero_width_charge`` (intercept under
       10% of the packet)
   * - 2
     - A node under a switched sink keeps charging from STORE in
       subthreshold, so the packet depends on the time since the last event
       and the storage droops after a burst.
     - serious
     - Same fix as 1, with a minimum STORE-side cascode drain.
     - ``spacing`` bench at ff_hot, row ``event_spacing``; ``hold`` bench,
       row ``droop``
   * - 3
     - Steering above a single cascode takes C(VDD - STORE) from STORE on
       every event, which grows as STORE falls.
     - serious
     - Steer at Mdis's drain into two matched cascodes on VCAS.
     - ``count`` bench, rows ``step_full_scale`` and ``inl`` at every corner
   * - 4
     - An injected edge is much slower than an avalanche, and a delay started
       by the detector output stretches the injected pulse.
     - serious
     - One sharp node after the detector drives both the pulse gate and the
       starved delay. Minj is sized to cross the trip in under 0.5 ns.
     - ``inject`` bench at ss_cold through the row driver and row-wire RC,
       row ``inject_match``
   * - 5
     - COL nears the column source's compliance at the 128th event at
       ss_cold and compresses the top of the range.
     - serious
     - Column source saturated down to 0.35 V, follower overdrive 50 mV or
       less. That alone left 9.7 mV of margin at ss_cold. The delay
       threshold now sets its trip with an NMOS against a load gated by the
       pulse, so the step no longer grows in the cold, and the margin at
       ss_cold is 78.5 mV on the extracted pixel.
     - ``count`` bench, row ``column_headroom`` beside ``inl``, at every
       corner. At the crossing of ss, low supply and low MIM capacitance
       the margin is 19.9 mV (crossings run 4, pending row
       ``crossings``).
   * - 6
     - A continuously running sink in every pixel alone exceeds the
       power-down current.
     - serious
     - The sink runs at 40 nA for about 20 ns, so the packet is unchanged
       and the running sink fits inside the power-down limit. The pixel
       keeps counting in power-down, and no bias line is switched (see
       case 13).
     - ``power`` bench at ff_hot with PD high, row ``powerdown``
   * - 7
     - Reset with TEST_EN held high makes the synchronised TEST_EN rise and
       fire a whole burst that nobody asked for.
     - serious
     - A burst starts only on a rising TEST_EN seen after it was low since
       reset.
     - ``logic`` bench (benches/burst_tb.sv), row ``logic_bench``: power-up
       with TEST_EN high fires nothing in 300 clocks, a reset 2 ns into the
       fifth pulse with TEST_EN high clears INJ and BUSY at once and fires
       nothing in 300 clocks, and TEST_EN falling at each of the 16 spacing
       phases leaves INJ and BUSY low within 3 clocks. Fault
       ``fault_logic`` (a 3-bit spacing counter) fails the row.
   * - 8
     - DET returns to VDD only through the native clamp's subthreshold
       current, so the detector draws crowbar current after each event.
     - moderate
     - A weak long-channel PMOS restorer, driven by the detector output.
     - ``power`` bench idle current at ff_hot, taken from a transient
   * - 9
     - A short select switch saturates and pins COL near the reset level for
       the first counts.
     - serious
     - Msel has Msf's length and at least ten times its W/L. The wake on a
       readout sequence later brought it to about 4.5 times (W 16 um), where
       INL stays within 2% at every corner and the array bench's count of
       16 stays within 1 count.
     - ``count`` bench at ss_cold, row ``first_counts``; ``count`` bench,
       row ``inl``, at every corner; ``signoff/array.toml``, row
       ``array_count_error``
   * - 10
     - Releasing PD in every column at once re-forms every column sink's
       channel from VBN and slows the wake.
     - serious
     - A short cascoded column sink with 1 fC or less of gate charge.
     - ``wake`` bench with VBN loaded by the other columns, row ``wake``
   * - 11
     - The spread budget left out the delay capacitor.
     - low
     - C_D is a 40 fF MIM capacitor.
     - row ``step_sigma`` (30 fixed-seed samples at tt)
   * - 12
     - Thin-oxide diffusions and an off thin-oxide reset facing STORE leak
       far more than the droop allows at 105 C.
     - serious
     - Only the thick-oxide drain of the STORE-side cascode faces STORE, and
       Mrst is thick-oxide.
     - ``hold`` bench at ff_hot, at the reset level and at full scale

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by

   * - P1
     - With VPW at VSS in power-down, an avalanche leaves PULSE high for
       about a millisecond, and STORE loses tens of counts when VDIS recovers
       ahead of VPW.
     - serious
     - No bias line is switched in power-down, so every pulse ends and every
       avalanche in power-down is counted.
     - ``power`` bench counts through the PD-high part of each frame, row
       ``counting_in_pd``
   * - P2
     - INL and droop are specified on the extracted layout, but only a
       schematic configuration exists.
     - serious
     - A configuration of kind analog for the drawn pixel with the inl row,
       DRC and LVS, and the pixel's layout key in the models configuration,
       so every bench there simulates the extracted pixel.
     - `signoff run signoff/pixel.toml` (DRC, LVS, row ``inl`` on the
       extracted pixel); every pixel bench of signoff/noatally.toml, rows
       ``inl`` and ``droop`` among them
   * - P3
     - If PD also switched the pixel bias lines, the pixel would stop
       counting for the 18 us of each 20 us frame in which the column is off.
     - serious
     - PD acts on the column source only, and the pixel has no standby
       input.
     - ``power`` bench counts through the PD-high part of each frame, row
       ``counting_in_pd``
   * - P4
     - A burst fires a whole row on shared bias lines, so VCAS dips far more
       than for a single photon and the injected step differs. Simulated with
       a single line per bias, the row took VCAS down by 0.8 V and both steps
       vanished.
     - serious
     - The inject bench copies the pixel's draw on VQB, VPW, VDIS and VCAS
       onto 255 other column lines during the burst. Bias lines run down the
       columns from an edge bus with 1 nF on VCAS and VPW and 100 pF on VQB
       and VDIS, and the VCAS source can supply a row burst.
     - ``inject`` bench, row ``inject_match`` (0.97% worst, at ff_hot)

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by

   * - 13
     - The powerdown row was met only with the array in standby, which
       grounds VDIS, and the pixel then counted nothing for hundreds of
       microseconds after release.
     - critical
     - A static switch at Mdis's source was built first. With the whole
       array released together, the re-forming Mdis channels took about
       1 nC from VDIS, which sat 238 mV low and gave a first step of 0 mV
       at tt. The switch was removed. The sink runs at 40 nA for about 20 ns
       instead of 100 nA for 8 ns, so the pixel draws 41.5 nA at ff_hot in
       power-down and keeps counting.
     - ``power`` bench, row ``powerdown``; ``wake`` bench from the same
       PD state, rows ``wake`` and ``first_step_after_release`` at every
       corner
   * - 14
     - Benches left the column's other 255 pixels off COL.
     - moderate
     - The other pixels' followers and off select switches, lumped, on COL
       in every bench that reads it (``benches/othercol.spice``). Wake at
       tt went from 249 ns to 657 ns.
     - ``wake``, ``count`` and ``noise`` benches at every corner
   * - 15
     - Bias-line loads in the bench generator were 17 to 26 times too small.
     - moderate
     - Each column line carries its other 255 pixels' Mdis, idle cascode,
       VPW device and quench PMOS, and the row's other 65280 pixels hang on
       the lumped line of the other columns, all as kit devices.
     - ``packet``, ``inject`` and ``wake`` benches at every corner
   * - 16
     - A one-shot that fires twice per avalanche passed every judged row at
       ss_cold.
     - moderate
     - Rows for exactly one pulse per avalanche and for an absolute step
       window of 2.8 to 5.6 mV, both at every corner. Half of the largest
       corner step and twice the smallest fall outside the window.
     - ``rearm`` bench, row ``single_pulse``; ``packet`` bench, row
       ``step_window``
   * - 17
     - A bright column drops VCAS along its column line.
     - moderate
     - The count bench first measures the pixel's average VCAS draw alone,
       then draws 255 times that from the column line while the far pixel
       counts. With the 0.14 um line the step moved 1.43% at ff_hot. The
       VCAS column line is 1 um of met1, which leaves 0.58% at ff_hot, most
       of it from the generator's own VCAS droop (pending row
       ``array_vcas_source``).
     - ``count`` bench, row ``vcas_bright_column`` at every corner
   * - 18
     - An event soon after the previous one removed a larger packet.
     - moderate
     - The unsettled node was the VPW device's drain, left near the trip
       level when the switch opens, which widened the next pulse by 5.7%.
       XMclear takes it to VSS while the delay has timed out. The pulse is
       now about 20 ns, so the pixel's dead time is about 21 ns at tt, and
       close events are placed after the measured re-arm time rather than
       at 15 and 25 ns. Events 3 ns after re-arm differ by 1.94% at
       ff_hot, and 12 ns after by 0.58%.
     - ``spacing`` bench, rows ``spacing_from_rearm`` (3%) and
       ``spacing_settled`` (1%) at every corner

Faults found on the drawn pixel
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by

   * - D1
     - On the extracted pixel at ss_cold, 13 of 16 avalanches after an
       injected burst fired no pulse (inject_match 452.7%). DET stays below
       the detector's trip for about 3 ns, and the detector output reached
       only 0.84 V in that time with the drawn wiring on it.
     - serious
     - The detector PMOS has L 0.2 um instead of 0.25 um, and its output
       now reaches 1.59 V. L 0.18 um reached 1.68 V but leaked enough to
       bring power-down to 49.5 nA at ff_hot.
     - ``inject`` bench, row ``inject_match``, and ``count`` bench, row
       ``counted``, at every corner; ``power`` bench at ff_hot
   * - D2
     - The extracted one-shot missed one of four avalanches at ss_cold in the
       packet_width bench, because hit_b ran beside the VDD column and
       carried 1.2 fF to it, which slowed the latch past DET's recovery.
     - moderate
     - hit_b rises on its own metal 2 track clear of the VDD column.
     - ``packet_width`` and ``count`` benches at every corner
   * - D3
     - The far pixel of a bright column moved its step by 1.96% at ff_hot on
       the extracted pixel, 51 of the 58 mV VCAS drop being the bench
       generator's own.
     - moderate
     - The bench generator's VCAS branch runs at 512 uA with its replicas
       scaled alike, so its levels hold and its output resistance falls to
       a quarter. The README's array requirements give the source's drop
       at 50 uA. A source for a whole array counting is still pending.
       The branch now runs at 289 uA, within the power-down share of
       finding 23, which leaves 0.90% at ff_hot with the drawn 5.4 mm
       line, the supply columns carrying the pixel's own current only.
     - ``count`` bench, row ``vcas_bright_column``, at every corner;
       pending row ``array_vcas_source``
   * - D4
     - A calibration reading taken 100 ns after SEL rises catches COL still
       settling up from the column source's floor (0.930 V against 1.096 V
       settled), so every pixel reads as a burst that moved COL the wrong
       way.
     - moderate
     - The tester waits 1 us after SEL rises and after the last pulse
       before it reads COL (doc/calibration.md, Procedure).
     - ``make calibration-array`` (outside CI); pytest case for a
       wrong-way burst, which must be rejected
   * - D5
     - With the NMOS-trip delay threshold first drawn, injected steps at
       ss_cold came out 4.44% smaller than photon steps. An injected pulse
       holds hit high for about 18.5 ns, and hit_b then rises beside the
       high-impedance timeout node (0.46 fF) as the delay nears the trip.
     - serious
     - timeout runs on the channel's bottom track, three tracks from hit_b
       (0.16 fF). The match is 2.17%, 2.53% and 2.38% at tt, ss_cold and
       ff_hot, within the 3% row but with less margin than the inverter
       threshold had at ss_cold.
     - ``inject`` bench, row ``inject_match``, at every corner
   * - D6
     - The pixel passed DRC alone, but its 2 by 2 array failed it: like
       implants of two abutted rows stood 0.02 to 0.17 um apart across the
       boundary, and a VSS drop's metal 3 pad stood 0.76 um from the C_S
       plate of the pixel below.
     - moderate
     - Implants within their spacing of the top or bottom edge run to the
       edge, and the one VSS drop sits 1.4 um from every neighbouring plate
       (doc/notes/layout-array-abutment.md).
     - ``signoff/array.toml``, group drc, on build/gds/array.gds

Review of the drawn pixel
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - SEL was drawn as a column line, so every pixel of a column was
       selected at once (two extracted pixels on one column, 64 avalanches
       into one, read as 8.6 counts).
     - critical
     - SEL and INJ run along rows on metal 3 and RST_N on metal 1, the
       column lines on metal 2. The select edge's kick on STORE leaves an
       offset of 1.1 to 1.4 counts in the in-window double sample, which
       the tester's per-pixel offset takes out. The layout script writes an abutted 2 by 2
       array, matched in LVS against cells/array.spice, whose rows and
       columns are separate nets.
     - ``signoff/array.toml``: LVS, row ``array_count_error`` (each pixel
       read through its own SEL), fault ``fault_array`` (SEL along the
       column again, caught by LVS)
   * - 20
     - The drawn INJ line (0.14 um of metal 1, about 5 kOhm over 256
       pixels) left the far half of a row uninjected (match 99.97%), and the
       benches modelled 14 times less resistance.
     - serious
     - INJ is 1 um of metal 3 (266 Ohm over the row at ff_hot). Every row
       and column line in the benches is the kit's metal resistor at the
       drawn layer, width and length, with the extracted pixel's wiring
       capacitance. A row-wide injection returns its current through each
       pixel's own metal 5 VSS column, which grew to 8.4 um once the drawn
       supply showed the injected step 3.1% short at ss_cold and ff_hot
       (doc/notes/inject-supply-column.md).
     - ``inject`` bench at the far pixel of a drawn row, row
       ``inject_match``, and at the near pixel, row ``inject_match_near``,
       every corner; ``lines`` bench
   * - 21
     - An avalanche 0.5 to 2 ns after a pulse removes a partial packet.
     - serious
     - Not built yet: the one-shot's hold-off, with the restorer off while
       DET is below the trip (finding 29).
     - pending ``pairs``
   * - 22
     - The model and the calibration treat an injected packet as a photon's,
       although it is 2.2 to 2.6% smaller.
     - moderate
     - Not built yet: an injected step in the model and the ratio in the
       calibration.
     - pending ``injected_ratio``
   * - 23
     - The power-down row left out the bias generator's static current that
       the pixel needs while it counts in power-down (50.7 nA with 512 uA on
       VCAS, computed).
     - moderate
     - The power bench prints the generator's static current shared over
       65,536 pixels, and the bench generator's VCAS branch is sized to the
       share.
     - ``power`` bench, row ``powerdown_with_bias`` at ff_hot
   * - 24
     - In a real readout sequence, wake took 889, 929 and 851 ns against
       1 us, set by 255 select switches of W 35 um on COL.
     - moderate
     - The wake bench runs the readout sequence through the drawn SEL and
       COL lines, with the column's other pixels and their extracted
       wiring. The select switch is W 16 um in two fingers with COL on the
       inner region. The 500 ns aim is not reached, and after a settled
       power-down the sequence still takes just over 1 us on the bench's
       column of 2 pF of wire plus the 256 pixels' own COL load
       (doc/notes/wake-readout-sequence.md).
     - ``wake`` bench, row ``wake``, every corner; row
       ``wake_after_settled_powerdown``, pending
   * - 25
     - The dead time is stated nowhere.
     - low
     - Not built yet: a random-arrival bench, the datasheet's counted rate
       and the model's dead time.
     - pending ``dead_time``

Review of the array plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - A VCAS source within the power-down share (about 289 uA) holds one
       bright column but not the whole array counting (VCAS fell to 0.2 V,
       INL 28% at ff_hot).
     - serious
     - The bench generator's VCAS branch fits the share and holds the
       bright column. A source for the whole array, or less charge an
       event, is not built.
     - row ``vcas_bright_column``; pending ``array_vcas_source``
   * - 27
     - The supply budget left out the event current; the landed 0.32 um
       supply column dropped about 74 mV at the far pixel.
     - serious
     - VDD and VSS form a mesh of 8.4 um metal 5 columns and metal 4 rows,
       fed from all four sides. The packet moves by about 0.4% a millivolt
       of the pixel's own VSS, so a bright column is also judged through
       the mesh (doc/notes/bright-column-supply-return.md).
     - ``mesh`` bench, row ``supply_mesh_drop`` (2 mV at 1 Mcount/s,
       10 Mcount/s printed, and a bright column); ``count`` bench's far
       pixel behind the mesh's bright-column resistance, row
       ``vcas_bright_column``
   * - 28
     - The metal 1 row lines did not fit the landed cell, and a 0.15 um SEL
       settled in 171 to 217 ns.
     - serious
     - SEL (1.5 um) and INJ (1 um) on metal 3 in the band under C_D, with
       the cell's pitch unchanged.
     - ``rowlines`` bench, rows ``select_row_settle`` and
       ``reset_row_settle``; ``wake`` bench through the drawn SEL line
   * - 29
     - During the proposed hold-off the restorer is on, and with the quench
       PMOS it pushes 31.0 to 31.4 uA into an ignored avalanche.
     - serious
     - Not built yet, with finding 21.
     - pending ``pairs``

Review of the VCAS regulator plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - When pixels fire within one pulse of each other, the cascode gates'
       charge dips VCAS inside the pulse (1.3%, 12.8% and 68% short with
       1%, 10% and all of the array firing, tt, extracted).
     - critical
     - Not built yet: the fix in the pixel, with its plan reviewed first.
     - pending ``flash``
   * - 31
     - An NMOS pass device from VDD cannot reach the VCAS target at ss_cold.
     - critical (for that plan)
     - No regulator is built; a source that is needed gets a PMOS pass
       device.
     - pending ``array_vcas_source``
   * - 32
     - A loop with 250 uA of static current has about 33 kHz of bandwidth,
       so VCAS drops for microseconds at a dark-to-lit step.
     - serious
     - No regulator is built; settled and transient rows come with it.
     - pending ``array_vcas_source``
   * - 33
     - The charge an event is 27.8, 33.4 and 22.8 fC at tt, ss_cold and
       ff_hot, not 23 fC.
     - serious
     - The README's array requirements give the per-corner charge.
     - ``count`` bench's ``pixel_draw_na`` at every corner
   * - 34
     - A 1 um, 5.4 mm VCAS column line alone drops 22 to 26 mV at the far
       pixel of a bright column.
     - serious
     - The benches use the drawn 1 um, 5376 um line; feeding it from both
       ends or a 3 um line comes with the VCAS source.
     - row ``vcas_bright_column``; pending ``array_vcas_source``
