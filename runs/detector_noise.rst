Detector noise attempts
=======================

The detector_noise row holds noise_uv at 300 uVrms or less at every corner. The first
cut missed it at tt and ff_hot. Every run below is
``signoff sim signoff/mi_channel.toml noise --corner C`` at the corner named. Where a run
says "extracted bank", the capacitor bank was simulated from its drawn layout and the
rest from schematics.

First cut, sampler and comparator
---------------------------------

The breakdown of the first cut shows the op-amp giving 143 of the 147 uV frozen on C0 in
HOLD and 462 of the 475 uV at the output in AMP.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - noise_uv
   * - 1
     - Unity-feedback switches of the HOLD loop narrowed from W 40 um to W 10 um
     - 380 before, 362 after, at tt
   * - 2
     - Lower end of the integration moved to 1 kHz, 100 kHz and 1 MHz, to test for
       flicker noise (an analysis, not a design change)
     - unchanged at tt, so the noise is white
   * - 3
     - Comparator input pair widened to W 32 um with a W 1 um L 1 um tail
     - comparator term from 110 to 40 uV at tt
   * - first cut
     - Sampler and comparator as first landed
     - 371 at tt, 290 at ss_cold, 454 at ff_hot

Op-amp rework
-------------

A per-device breakdown of the HOLD term (``noise`` with a summary point, tt) put 39 % in
the input pair, 22 % in the two zero resistors, 12 % in the second stage and 5 % in the
summing-node switches. The HOLD loop's bandwidth, and with it every term, followed the
op-amp's GBW.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - tt
     - ss_cold
     - ff_hot
   * - 4
     - Miller capacitor 1.3 to 1.9 pF, input pair W 40 to 64 um and tail 56 to 110 uA,
       2.4 pF of extra compensation switched in during HOLD, summing-node gates NMOS
       W 5 um at VCML, C0's bottom plate on the op-amp inputs, output buffer added and
       frame B's AMP term read at the buffer over the comparator's band
     - 282
     - 245
     - 329
   * - 5
     - Zero resistor L 7 to 2.5 um, because gm1 times the zero resistor near 1 kept the
       HOLD loop's gain flat up to 98 MHz
     - 247
     - 223
     - 281
   * - 6
     - Cascode branch current 5 to 11 uA, for the AMP slew rate
     - 
     - 
     - 288
   * - 7
     - Capacitor bank from its drawn layout (extracted bank), whose shielded summing-node
       wiring adds about 180 fF to ground a side and raises the noise gain
     - 
     - 
     - 304
   * - 8
     - HOLD compensation 2.4 to 4 pF (extracted bank)
     - 
     - 
     - 301
   * - 9
     - Zero resistor L 2.5 to 1.5 um (extracted bank)
     - 
     - 
     - 294
   * - 10
     - HOLD compensation 4 to 6 pF (extracted bank), not kept: 290 uV, but the HOLD
       margin fell to 62 degrees at ss_cold, 1.62 V and 0 C
     - 
     - 
     - 290
   * - 11
     - HOLD compensation 6 pF with W 4 um switches, bias lines decoupled, op-amp drawn and
       extracted, from ``bash .ci/run`` (every detector cell extracted)
     - 259
     - 243
     - 292

The row is met in run 11, with 8 uV of margin at ff_hot, and 295 uV at the worst corner
crossing in that design's crossings run.

The op-amp's largest devices were later drawn with fingers of 8 to 10 um, and the HOLD
compensation was made to open just after HOLD's feedback switches, so it is still in place
when HOLD's noise is sampled, as the noise bench assumes. The whole CI run of commit 6f36caa (``runs/cpu_time.rst``) gives 256, 237 and 290 uV at
tt, ss_cold and ff_hot, and the crossings run of the same design 292 uV at worst
(``runs/corner_crossings.rst``).
