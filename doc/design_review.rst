Design review
=============

The plan of the slice was reviewed before any design work, and a second review of the plan followed.
Each finding is kept here with its failing case, its severity, the fix and the test or run that covers
it. A finding whose covering run does not exist yet says so, and its part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - rsil drifts by 3100 ppm/K. A leg trimmed to 50 ohm at 27 C reads 62 ohm at 105 C and return
       loss at 8 GHz falls below 9 dB.
     - high
     - Trim aims at 43 ohm at 27 C. Pin capacitance is held at 260 fF at the worst capacitor corner.
       The input bench finds the code at 27 C on the corner's process and measures at the corner's
       temperature.
     - input bench, row return_loss, every corner. STATUS
   * - R2
     - 16 codes of 0.6 dB span 9 dB, and both boost rows cannot hold once the corners move the ends.
     - high
     - A 5-bit monotonic boost code spanning about 2.5 to 14.5 dB at typical.
     - ctle bench, rows boost_low and boost_high and the step figure, every corner. STATUS
   * - R3
     - An error slicer without a slave latch is valid for 1 UI, and the even error flop sampled a
       transparent latch.
     - high
     - A slave latch after every slicer. The odd path runs on the quadrature 4 GHz phase and its own
       4 to 2 divider. Each error sample is carried on its path's clocks and timed as data lane 0.
     - lane bench, error pairing figure (pairing_mismatches). STATUS
   * - R4
     - A peak-distortion eye reads 29 to 43 percent below the eye of 127 PRBS7 bits.
     - high
     - The model's eye for the comparison runs the pulse response over exactly the bits that the lane
       sends.
     - lane bench, row model_agreement. Not yet run, because the model is not built.
   * - R5
     - Idle during training, a runt clock edge at idle entry, and dividers restarting in one of
       eight states.
     - high
     - Idle only from active, frozen LMS before reset and clock stop, reverse order at wake,
       clock_en on the clock buffer and reset_n on every CML divider.
     - logic bench and wake bench. Not yet run. The clock_en and reset_n ports exist in the
       transistor blocks and the lane releases the divider resets while the clock runs.
   * - R6
     - The offset trim never ran on transistors and the CTLE's own offset sat outside the loop.
     - medium
     - Mute at the CTLE input stage, a wider offset DAC, and the logic's rule run on the mismatch
       bench.
     - offset bench, rows offset_trimmed and offset_untrimmed. Not yet run. The mute at the CTLE
       input stage is built.
   * - R7
     - A 250 mV tap left 48 of 63 codes unused and a 4 mV step cost up to 8 mVppd of eye.
     - medium
     - A 0 to 126 mV tap in 2 mV steps, codes moved only when a sign accumulator crosses its
       threshold.
     - summer block bench (tap transfer) and the lane's eye figures. STATUS
   * - R8
     - A 50 mVppd eye leaves 18 mV one-sided after noise and jitter, below the 20 mV row.
     - medium
     - One-sided margins, and the design aims at 70 mVppd and 0.45 UI at the summer output at slow.
     - model bench, rows margin_voltage and margin_timing. Not yet run, because the model is not
       built.
   * - R9
     - The planned power was 5.5 pJ/bit and left out the converters' followers.
     - medium
     - Currents and swings scaled to each stage's rate, every converter counted.
     - lane bench, stretch row energy, typical. STATUS
   * - R10
     - The lane runs about 300 UI, not 160, and faults rerun it at four corners.
     - medium
     - A CPU budget for every bench and fault, lane faults aimed at prbs_typical.
     - the CPU time of each corner's lane (lane log) and the wall time of the CI run. STATUS
   * - R11
     - At -40 C and 2.375 V a stack with its clock pair under the data pair reaches 0.42 V of
       base-collector forward bias.
     - medium
     - 250 mV swings, tails that track the load resistor, and a base-collector limit of 0.4 V at
       -40 C and 0.3 V at 105 C.
     - block benches' operating-point figures at the cold and fast corners. STATUS
