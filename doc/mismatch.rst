Mismatch
========

Run on 2026-12-24 at tt, integrator 1 extracted, with the
kit's mismatch models and seed 1:

.. code-block:: sh

   signoff sim build/mismatch/mismatch.toml f3db --corner tt --samples 2 --seed 1 -j 3 --out build/mismatch/runs

.. list-table::
   :header-rows: 1

   * - record
     - -3 dB frequency
     - shift
     - gain at 50 kHz
     - shift
   * - nominal
     - 498.664 kHz
     - 
     - +0.0010 dB
     - 
   * - draw 1
     - 498.281 kHz
     - -0.077 %
     - -0.0031 dB
     - -0.0041 dB
   * - draw 2
     - 498.705 kHz
     - +0.008 %
     - +0.0022 dB
     - +0.0012 dB

The error budget (`make budget`) predicts from the units' mismatch:

.. code-block:: text

   source                                        fc error %  gain at 50 kHz dB
   MIM mismatch, 3 sigma of 400 draws                +0.131            +0.0078

Two draws are two samples of the spread, not a measure of it; the budget's 3 sigma
bounds what a draw may show.
