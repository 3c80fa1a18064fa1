Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through it at the worst corner. A second reading of the plan added cases 13 to
16. Each row names the bench, row or test that would show the fault if it came
back. A row marked pending is not built yet and stands in the pending list.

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
       less.
     - ``count`` bench, row ``column_headroom`` beside ``inl``. The margin
       at ss_cold is 9.7 mV against 50 mV, so the row is pending.
   * - 6
     - A continuously running sink in every pixel alone exceeds the
       power-down current.
     - serious
     - Array standby takes VDIS to VSS. VPW stays biased (see case 13).
     - ``power`` bench at ff_hot with the generator in standby, row
       ``powerdown``
   * - 7
     - Reset with TEST_EN held high makes the synchronised TEST_EN rise and
       fire a whole burst that nobody asked for.
     - serious
     - A burst starts only on a rising TEST_EN seen after it was low since
       reset.
     - The first-cut RTL carries the rule. Its logic bench case is pending.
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
     - Msel has Msf's length and at least ten times its W/L.
     - ``count`` bench at ss_cold, row ``first_counts``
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
   * - 13
     - With VPW at VSS in power-down, an avalanche leaves PULSE high for
       about a millisecond, and STORE loses tens of counts when VDIS recovers
       ahead of VPW.
     - serious
     - Standby grounds VDIS only and keeps VPW biased, so every pulse ends.
     - ``power`` bench fires an avalanche in standby at ff_hot, row
       ``standby_event`` (1.45 mV)
   * - 14
     - INL and droop are specified on the extracted layout, but only a
       schematic configuration exists.
     - serious
     - A configuration of kind analog for the drawn pixel with those rows,
       DRC and LVS.
     - pending until the layout is drawn
   * - 15
     - If PD also switched the pixel bias lines, the pixel would stop
       counting for the 18 us of each 20 us frame in which the column is off.
     - serious
     - PD acts on the column source only. A separate array standby input of
       the generator switches VDIS.
     - ``power`` bench counts through the PD-high part of each frame, row
       ``counting_in_pd``
   * - 16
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
