Sensing noise floor
===================

The project's row noise_floor holds the field noise floor at the sensing tap to at most
20 pT/rtHz at every corner. The floor is the frame's input-referred noise over the sampled
mV per uT at the tap, spread over half the frame rate. The noise bench's sensing runs give the
frame's noise as the root sum of two terms, each an estimate from ``.noise``: C1 tracking the
coil once at the tap, and AMP moving C1 into C2 with the coil plates on the coil, which holds
the op-amp's noise and the coil's second sample. The sense bench takes S at its tap from the
model built from the block decks and prints the floor.

Attempt 1: the compensation held in through sensing
---------------------------------------------------

The first sensing runs (``signoff sim signoff/mi_channel.toml model --corner tt``, noise deck)
gave 67.8 uV for the tracked sample and 410 uV for AMP, with the op-amp's clock low in AMP as
in calibration. Removing the feedback buffer's noise (an ideal copy) or the coil's and R_fb's
thermal noise from a copy of the deck left the AMP term within 1 % of itself, so the op-amp
sets it. Its output spectrum is about 12 nV/rtHz at 10 MHz and 7.7 nV/rtHz at 100 MHz and
falls past 1 GHz, so most of the noise lies above the integrator's loop bandwidth.

The sampler now holds OCK high while FB is high, so the op-amp's 6 pF HOLD compensation stays
in through sensing and narrows the integrator's band (its AMP still settles, the phase margin
of that loop is printed by opamp_ac as the second ``pm_int_deg``). The AMP term fell to 359 uV
and the frame's noise to 365 uV at tt. With S = 10.5 mV/uT from the model at tap 2, the
floor is 34.7 pT/rtHz at tt (``signoff sim signoff/mi_channel.toml sense --corner tt``).

The row stays in ``signoff/pending`` with this figure. The noise above the loop bandwidth
comes from the op-amp's second stage and outputs, and the next attempt is aimed there (a
larger load on the outputs in sensing, or a lower second-stage noise).

Attempt 2: a load on the op-amp's outputs, tried on a copy of the deck
--------------------------------------------------------------------

A copy of the noise deck's sensing run at tt (the cells of ``signoff sim
signoff/mi_channel.toml model --corner tt`` and the sampler of commit 0c31a40) was given an
ideal capacitor from each op-amp output to ground, to see how much of the AMP term a narrower
output band removes. The design itself was not changed.

.. list-table::
   :header-rows: 1

   * - Load a side
     - Output noise, AMP
     - AMP term at the coil
     - Floor with the 67.8 uV tracked sample, S = 10.51 mV/uT
   * - none
     - 179 uV
     - 359 uV
     - 34.7 pT/rtHz
   * - 4 pF
     - 103 uV
     - 207 uV
     - 20.7 pT/rtHz
   * - 8 pF
     - 88 uV
     - 175 uV
     - 17.9 pT/rtHz

About 6 pF a side on the outputs while FB is high would bring the floor under 20 pT/rtHz at
tt. The next attempt draws it as kit MIM capacitors switched in by FB, and must show the
integrator's phase margin, the AMP settling and the sense bench's loop at every corner with it.
