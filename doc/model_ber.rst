.. Written by python/model_ber_records.py (make model-ber); do not edit.

Long records of the model
=========================

These records come from the real-number model, run with `make model-ber` on commit 1df8b2d.
Each row is two records of PRBS-15 through the model, one with the input-referred offset at
+20 mV and one at -20 mV, the largest 3-sigma offset that the offset row lets through. The
parameters come from block runs at the row's corner. The noise is an estimate: the
input-referred noise of the front end from .noise, integrated over the band, applied as a
seeded Gaussian at every 1 ns step of the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (°C)
     - Amplitude (mVpp)
     - Noise (uV rms)
     - Bits per record
     - Errors at +20 mV
     - Errors at -20 mV
   * - tt
     - 27
     - 100
     - 597
     - 1000000
     - 0
     - 0
   * - ss_n40C_1v62
     - -40
     - 100
     - 513.3
     - 1000000
     - 0
     - 0
   * - ss_n40C_1v62
     - 125
     - 100
     - 597
     - 1000000
     - 0
     - 0
   * - ff_125C_1v98
     - -40
     - 100
     - 615
     - 1000000
     - 0
     - 0
   * - ff_125C_1v98
     - 125
     - 100
     - 696
     - 1000000
     - 0
     - 0
   * - tt
     - 27
     - 100
     - 597
     - 100000
     - 0
     - 0
   * - tt
     - 27
     - 90
     - 597
     - 100000
     - 0
     - 0
   * - tt
     - 27
     - 80
     - 597
     - 100000
     - 0
     - 1
   * - tt
     - 27
     - 70
     - 597
     - 100000
     - 0
     - 2
   * - tt
     - 27
     - 60
     - 597
     - 100000
     - 4
     - 169
   * - tt
     - 27
     - 50
     - 597
     - 100000
     - 2300
     - 3013
   * - tt
     - 27
     - 40
     - 597
     - 100000
     - 57772
     - 53156

In the amplitude sweep at tt, the lowest amplitude with no error in either record is 90 mVpp, and errors start at 80 mVpp.
