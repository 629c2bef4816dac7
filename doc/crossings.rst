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
   * - ``ota1_loop.ugbw_mhz``
     - 320 MHz
     - 897 (ff_low_hot)
     - 897 to 2436
     - yes
   * - ``ota1_loop.pm_deg``
     - 55 deg
     - 57.0 (ss_high_hot)
     - 57.0 to 62.6
     - yes
   * - ``ota1_cmfb.pm_deg``
     - 45 deg
     - 44.3 (ss_low_cold)
     - 44.3 to 75.3
     - no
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

OTA1's common-mode loop has 44.3 degrees of margin at ss_low_cold against the 45 degree row
(54.2 degrees at ss_cold). It stands in ``signoff/pending`` as ``crossing_ota1_cmfb`` until the
loop is mended. The SAR's miss at low supply is the open ``quantizer_ready`` row. The run has to
be made again once the SAR meets its rows.
