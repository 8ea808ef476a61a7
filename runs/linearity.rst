Linearity
=========

``make linearity`` runs ``signoff sim linearity/linearity.toml linearity --corner tt``, outside
CI: the channel under MANUAL at tap 2 from power-on, senses through the field staircase -50,
-25, 0, +25 and +50 uT, each level held until the error field moves by less than 0.02 uT in a
frame. The run below was made on commit 8405cd3's tree with ``make build`` done, beside a whole
``bash .ci/run`` on the same machine. It simulated 28 frames before the staircase and 11, 10,
11, 9 and 10 frames at the five levels (104,880 accepted time points, 56 minutes of ngspice
CPU). The model's curve comes from the same run's block decks, with the feedback buffer's
clipping taken from its deck.

.. list-table::
   :header-rows: 1

   * - Field
     - VOUT, transistors
     - VOUT, model
   * - -50 uT
     - -407.22 mV
     - -407.12 mV
   * - -25 uT
     - -203.76 mV
     - -203.56 mV
   * - 0 uT
     - -0.21 mV
     - 0.00 mV
   * - +25 uT
     - +203.31 mV
     - +203.56 mV
   * - +50 uT
     - +406.95 mV
     - +407.12 mV

The largest deviation of the transistors' staircase from its best straight line is 0.014 % of
full scale, against the project's 0.5 %. The slope, 8.14 mV per uT, is R_loop / beta with the
kit's R_fb at tt (R_loop 814.5 ohm in the sense bench). The model's staircase is linear inside
the buffer's swing.

The first run of this target printed 0.70 % for the model, because the model clipped VOUT at
the planned +-0.4 V while R_loop at tt puts full scale at 407 mV. The model now clips where the
feedback buffer's deck finds its largest current through R_loop (+-0.496 V at tt), and the
figure above was recomputed from the same run's tables and block decks.
