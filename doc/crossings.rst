Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges, outside
CI, on the schematic of the second cut (the sources of commit 2ba751b). The command was::

   make crossings JOBS=3

which runs ``signoff sim`` on ``crossings/crossings.toml`` with the eight corners below. The
passives are crossed against the process: ss with the fast (bcs) resistor and capacitor corners,
ff with the slow (wcs) ones. Limits are those of the specification and the project's rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - ss_low_cold
     - ss, 1.08 V, -40 C, bcs
   * - ss_low_hot
     - ss, 1.08 V, 85 C, bcs
   * - ss_high_cold
     - ss, 1.32 V, -40 C, bcs
   * - ss_high_hot
     - ss, 1.32 V, 85 C, bcs
   * - ff_low_cold
     - ff, 1.08 V, -40 C, wcs
   * - ff_low_hot
     - ff, 1.08 V, 85 C, wcs
   * - ff_high_cold
     - ff, 1.32 V, -40 C, wcs
   * - ff_high_hot
     - ff, 1.32 V, 85 C, wcs

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - Worst (corner)
     - Range over the eight
     - Met
   * - ``ota1_loop.ugbw_mhz`` (second run)
     - 320 MHz
     - 877 (ff_low_hot)
     - 877 to 2198
     - yes
   * - ``ota1_loop.pm_deg`` (second run)
     - 55 deg
     - 55.9 (ss_high_hot)
     - 55.9 to 61.4
     - yes
   * - ``ota1_cmfb.pm_deg`` (second run)
     - 45 deg
     - 47.9 (ss_low_cold)
     - 47.9 to 76.4
     - yes
   * - ``ota2_loop.pm_deg``
     - 55 deg
     - 57.6 (ss_high_cold)
     - 57.6 to 63.6
     - yes
   * - ``ota2_cmfb.pm_deg``
     - 45 deg
     - 49.1 (ss_low_cold)
     - 49.1 to 65.7
     - yes
   * - ``loop_step.direct_pct``
     - 80 %
     - 94.7 (ff_low_hot)
     - 94.7 to 113.4
     - yes
   * - ``coarse_cm.shift_mv``
     - 20 mV
     - 14.9 (ss_low_cold)
     - 3.6 to 14.9
     - yes
   * - ``dac_step.update_ns``
     - 0.2 ns
     - 0.158 (ff_low_cold)
     - 0.138 to 0.158
     - yes
   * - ``quantizer_timing.ready_ns``
     - 4.2 ns
     - no figure at any crossing
     - see below
     - no

The loop lags that ``loop_step`` prints stay within 0.34 to 0.58 ns on x1 and 0.17 to 0.45 ns
on y, the largest at ff_low_hot.

The timing search gave no figure at any crossing, as at the four corners, because it straddled
few thresholds at 0.1 mV within its three passes. The slowest period of each search, read from
its log, finished at 2.98 ns (ff_high_cold), 3.19 ns (ff_high_hot), 3.76 ns (ff_low_cold),
3.63 ns (ff_low_hot), 3.59 ns (ss_high_cold) and 3.90 ns (ss_high_hot). At ss_low_cold and
ss_low_hot 13 and 6 periods were not done by the SAR reset at 5.0 ns, the same failure as at
ss_cold and ss_hot.

Misses
------

In the first run OTA1's common-mode loop had 44.3 degrees of margin at ss_low_cold against the
45 degree row (54.2 degrees at ss_cold). At 1.08 V and -40 C the tail transistor has about 60 mV
across it and acts as a resistor, so the amplifier's own common mode works against the loop, and
the fast passives add 22 % of bias current and less capacitance. The common-mode sense
capacitors went from 100 to 200 fF, and ``ota1_cmfb`` and ``ota1_loop`` were run again at the
eight crossings with ``signoff sim crossings/crossings.toml ota1_cmfb ota1_loop --corner ...``,
which gave the three OTA1 rows above. The margin of 47.9 degrees is close to its edge, and more
headroom for the tail at low supply is the lasting fix. The SAR's miss at low supply is the open
``quantizer_ready`` row, and the whole run has to be made again once the SAR meets its rows.
