Segmented generation model
==========================

The segmented-generation model predicts how an array of N identical power units, each carrying one Nth of the full-scale input, trades gain ripple against distortion. It follows the power-mixer-array paper (Kousai and Hajimiri, IEEE JSSC, December 2009), Section II-B, and is found in ``comseg.studies.segmented``. Every unit has the same cubic characteristic, the unit outputs are summed as currents (Section II-D of the paper), and the output amplitude, gain and two-tone IMD3 are read from a DFT of the summed time-domain output.

The equations of Section II-B did not survive in the copy of the paper that this project holds. Only the text around them remains, so every equation below was rebuilt from that description. The equation numbers are the paper's, but the forms are this model's own.

Model
-----

Each unit is a memoryless third-order nonlinearity with real coefficients, as in equation (1):

.. math::

   y_1(x) = a_1 x + a_3 x^3, \qquad a_1 > 0, \quad -\tfrac{a_1}{3} \le a_3 < 0

The lower bound on :math:`a_3` keeps the characteristic monotonic up to the unit's full-scale input (:math:`|x| = 1`), where the slope :math:`a_1 + 3a_3` must not turn negative.

The array is driven by a baseband envelope :math:`A` and a carrier, as in Figs. 2 and 8 of the paper. The units are turned on one after another as the envelope rises. Unit *k* receives the drive :math:`d_k(A)`, from 0 (off) to 1 (full power), and its own input is :math:`A_{FS} d_k \cos\omega t`. A unit is 1/N the size of a single-unit amplifier, so the array output is

.. math::

   y_N(t) = \frac{1}{N} \sum_{k=1}^{N} y_1\left(A_{FS}\, d_k(A)\, \cos\omega t\right)

Without overlap the drives follow Fig. 2. Every unit takes at most :math:`A_{FS}/N` of the input, and the next unit starts only when the one before it is at full power:

.. math::

   d_k(A) = \min\left(\max\left(\frac{N A}{A_{FS}} - (k-1),\ 0\right),\ 1\right)

With overlap (Fig. 6) each ramp is averaged over a window *w* segments wide, so adjacent units share *w* of a segment and a unit begins to turn on before the one below it reaches full power. Let :math:`R_w(s)` be :math:`\min(\max(s, 0), 1)` averaged over :math:`[s - w/2,\ s + w/2]` and :math:`s = N A / A_{FS}`. The part of a smoothed ramp that would spill below zero or above full scale is mirrored back into the range:

.. math::

   d_k = R_w(s-k+1) - R_w(-s-k+1) + R_w(2N-k+1) - R_w(2N-s-k+1)

This keeps :math:`\sum_k d_k = s` exactly, so the linear term of the array is exactly :math:`a_1 A` and all distortion comes from :math:`a_3`. The first unit still starts at zero and the last still ends at full scale. With *w* = 1, two units are in transition at every input except near the ends of the range, and their ramps are smooth, much like pulse-shaped baseband segments. With *w* = 0 the form reduces to the ramps without overlap.

.. image:: segmented_split.png
   :alt: Unit drives against input for four units, without and with overlap

A negative envelope, which occurs where the two-tone envelope crosses zero, flips the carrier phase, so every unit sees a non-negative drive. This mirrors the LO path, which carries the phase while the baseband carries the amplitude.

Rebuilt equations
-----------------

The table maps each equation of Section II-B to what the text says and to the form used here.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Equation
     - What the text states
     - Form in the model
   * - \(1)
     - A single unit is a third-order memoryless nonlinearity in the normalized input *x*, with real :math:`a_1` and :math:`a_3`, and *x* is an ac signal such as :math:`A\cos\omega t`.
     - :math:`y_1(x) = a_1 x + a_3 x^3`
   * - \(2)
     - Two units, each scaled by half. The whole input goes to one unit up to an amplitude of 0.5, then that unit holds 0.5 and the other unit receives the residue above half scale.
     - :math:`y_2 = \tfrac{1}{2} y_1(2u_1\cos\omega t) + \tfrac{1}{2} y_1(2u_2\cos\omega t)` with :math:`u_1 = \min(A, 0.5)` and :math:`u_2 = \max(A-0.5, 0)`
   * - \(3)
     - The same idea for N units, where the input of a unit is limited to 1/N.
     - :math:`y_N` above with :math:`A_{FS} = 1`
   * - \(4), (5)
     - The general form, where the maximum input of a unit is :math:`A_{FS}/N` and :math:`A_{FS}` is the full-scale input amplitude.
     - :math:`y_N` and :math:`d_k` above
   * - \(6), (7)
     - The output amplitude at :math:`\omega` and the gain are computed for a single tone of amplitude *A*.
     - :math:`x = A\cos\omega t` and :math:`G = Y(\omega)/A`
   * - \(8)
     - IMD3 comes from substituting (8) into (6), and the products sit at :math:`2\omega_1-\omega_2` and :math:`2\omega_2-\omega_1`.
     - :math:`A \to A\cos(\Delta\omega t/2)`, which gives :math:`x = \tfrac{A}{2}(\cos\omega_1 t + \cos\omega_2 t)`

Three choices are not settled by the text, and you should keep them in mind when you compare with the paper's figures. The split acts on the envelope amplitude, not on the instantaneous value of *x*, because a power mixer receives its share as a baseband level. A unit reaches its own full-scale input when its share reaches :math:`A_{FS}/N`, so a unit that is fully on delivers :math:`y_1` at full scale. The two-tone input is defined by its peak envelope *A* (each tone is *A*/2), so the same input axis runs from 0.02 to full scale for both measurements.

For N = 1 the model reduces to the cubic. The fundamental is :math:`a_1 A + \tfrac{3}{4} a_3 A^3` for one tone, and each IMD3 product is :math:`\tfrac{3}{4} a_3 a^3` for two tones of amplitude *a*. The tests check the DFT against these values to 1e-6.

Parameters
----------

The paper gives no numerical coefficients, so the defaults are chosen as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Default
     - Reason
   * - :math:`a_1`
     - 1
     - Sets the small-signal gain of a unit to 1.
   * - :math:`a_3`
     - -1/3
     - The strongest compression that stays monotonic to full scale. The unit slope falls to zero at full scale, like a unit at full power.
   * - overlap *w*
     - 1 segment
     - Two units are in transition at once, as in the paper's implementation (Section II-C), where two units run at intermediate power at the same time.
   * - :math:`A_{FS}`
     - 1
     - The nominal full scale. The gain plot also shows N = 16 at :math:`A_{FS} = 0.5`, as in Fig. 4(b).
   * - N
     - 1, 4, 16
     - The cases of Figs. 4 and 5.

The IMD3 amplitude is proportional to :math:`a_3` for every N and overlap, because the linear term sums exactly. A different :math:`a_3` therefore moves the IMD3 curves up or down together and leaves the comparisons between N and overlap unchanged. The gain compression of N = 1 does depend on :math:`a_3`.

Running the model
-----------------

To write the sweep as CSV, run the following from the repository root (the Makefile calls exactly this):

.. code-block:: console

   python3 -m comseg.studies.segmented --csv build/studies/segmented.csv

To regenerate the plots of this document, run:

.. code-block:: console

   python3 -m comseg.studies.segmented --plots doc/studies

The PNG files in doc/studies are generated by this module and are committed. You must regenerate them with the command above whenever you change the model or its defaults. Both options can be given together. The module prints one line for every (units, overlap) pair as it runs.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Option
     - Default
     - Meaning
   * - ``--a1``
     - 1
     - Unit linear coefficient, must be positive
   * - ``--a3``
     - -0.333333
     - Unit cubic coefficient, must lie in :math:`[-a_1/3, 0)`
   * - ``--overlap``
     - 1
     - Overlap of adjacent units in segments, from 0 to 1
   * - ``--points``
     - 197
     - Input amplitudes from 0.02 to 1, evenly spaced, at least 20

A missing, non-numeric or out-of-range value stops the module with a message that names the parameter, and the exit status is 2. The model functions raise ``ModelError``, a ``ValueError``, for the same cases, and for an input amplitude outside :math:`(0, A_{FS}]`.

The CSV holds one row for every input amplitude of every (units, overlap) pair. The sweep runs N = 1, 4 and 16, each without overlap and with the chosen overlap.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Column
     - Content
   * - units
     - N
   * - overlap
     - *w* in segments (0 means no overlap)
   * - input
     - Input amplitude *A* as a fraction of full scale (the two-tone peak for IMD3)
   * - output
     - Fundamental output amplitude as a fraction of the full-scale output
   * - gain
     - output divided by input, so 1 is the straight line from zero to full power
   * - imd3
     - Amplitude of one IMD3 product as a fraction of the full-scale output

The full-scale output is :math:`a_1 A_{FS} + \tfrac{3}{4} a_3 A_{FS}^3`, the fundamental with every unit at full power. It is the same for every N and overlap, so every configuration ends at output 1 and gain 1 at full scale.

The single tone is a 1 Hz carrier sampled 256 times in one period, and its fundamental is taken with ``phasors`` from ``comseg.spectrum``. The two tones are at 255 Hz and 257 Hz, sampled 4096 times in a 1 s window, and each product is taken with ``tone``. The carrier is placed far above the 1 Hz envelope to keep the third-harmonic zone away from the IMD3 bins. The imd3 column is the mean of the products at 253 Hz and 259 Hz, which agree within 0.1 dB over the whole sweep. The spectrum functions refuse a window that does not hold a whole number of periods, and the model passes that error on.

Results
-------

The figures below come from ``python3 -m comseg.studies.segmented --csv build/studies/segmented.csv --plots doc/studies`` with the default parameters. Gains are in dB relative to the straight line, and IMD3 is in dB relative to the full-scale output (dBFS).

.. image:: segmented_amplitude.png
   :alt: Output amplitude and gain against input amplitude for N = 1, 4 and 16

.. image:: segmented_imd3.png
   :alt: Two-tone IMD3 against input amplitude for N = 1, 4 and 16, with and without overlap

.. list-table::
   :header-rows: 1
   :widths: 6 9 11 13 9 9 9 9 13

   * - N
     - Overlap
     - Gain at 0.02 (dB)
     - Largest gain from 0.25 to 1 (dB)
     - IMD3 at 0.1
     - IMD3 at 0.25
     - IMD3 at 0.5
     - IMD3 at 1
     - Worst IMD3 from 0.1 to 1
   * - 1
     - 0
     - 2.50
     - 2.36
     - -87.6
     - -63.7
     - -45.7
     - -27.6
     - -27.6
   * - 4
     - 0
     - 2.48
     - 0.70
     - -63.5
     - -39.6
     - -42.5
     - -44.1
     - -39.5
   * - 4
     - 1
     - 2.48
     - 0.90
     - -63.5
     - -44.7
     - -44.3
     - -40.2
     - -40.2
   * - 16
     - 0
     - 2.27
     - 0.24
     - -67.5
     - -56.2
     - -57.2
     - -57.8
     - -53.9
   * - 16
     - 1
     - 2.27
     - 0.24
     - -57.9
     - -56.3
     - -56.3
     - -53.8
     - -53.8

Overlap does not change N = 1, whose rows are identical with and without it.

**Single unit.** The gain falls by 2.50 dB from small signals to full scale, and IMD3 rises as the cube of the input, from -129.5 dBFS at 0.02 to -27.6 dBFS at full scale.

**Segmentation.** With more units the output follows the straight line, and the gain deviation above a quarter of full scale shrinks from 2.36 dB (N = 1) to 0.70 dB (N = 4) and 0.24 dB (N = 16). The gain ripples with a period of one segment and returns to 0 dB at every breakpoint *k*/N, which matches the ripple the paper reports at low output power. At full scale IMD3 is 16.5 dB lower for N = 4 and 30.2 dB lower for N = 16 than for a single unit. Above 0.1 of full scale the IMD3 of N = 16 stays between -67.5 and -53.9 dBFS instead of rising as the cube.

**Small signals.** Below 1/N of full scale a single unit carries the whole signal at N times its share, so IMD3 is :math:`N^2` above that of a single unit (24 dB for N = 4 and 48 dB for N = 16 at an input of 0.02). The single unit has the lower IMD3 below 0.33 of full scale for N = 16 and below 0.55 for N = 4. The N = 16 IMD3 never exceeds -51.5 dBFS, which it reaches at 0.065. This is the small-signal degradation that the paper describes.

**Reduced full scale.** With :math:`A_{FS} = 0.5` and N = 16 the largest gain deviation above a quarter of that full scale is 0.05 dB, against 0.24 dB at :math:`A_{FS} = 1`. Scaling the unit range with the full scale therefore reduces the ripple, as the paper states for Fig. 4(b).

**Overlap.** Overlap smooths the IMD3 curves and removes the deep nulls. For N = 16 the small-signal peak falls from -51.5 dBFS (at 0.065) to -55.6 dBFS (at 0.14), and for N = 4 the IMD3 at 0.25 falls from -39.6 to -44.7 dBFS. Near full scale, however, overlap raises IMD3 by about 4 dB (from -57.8 to -53.8 dBFS for N = 16 and from -44.1 to -40.2 dBFS for N = 4). Two partly driven units compress more in total than one, so in this model overlap trades a lower worst case at small inputs for a higher level near full scale. The worst case from 0.1 to full scale is almost unchanged.

Differences from the paper
--------------------------

You should note two points where the rebuilt model and the paper's text do not agree. The paper states that the IMD3 of N = 16 is almost linearly related to the input amplitude. In this model it is nearly flat above 0.1 of full scale, because every partly driven unit lies above the straight line by the same average amount. The paper also reports that overlap improves the EVM of an OFDM signal by 2.1 dB at an output amplitude of 0.17. The EVM calculation (equations (9) and (10)) is not part of this model, and the IMD3 results above show overlap helping at small inputs and hurting near full scale. Whether these differences come from the lost equations or from the choices listed under Rebuilt equations is not settled.

The model covers input-related nonlinearity only, which the paper gives as the dominant term in a power generation circuit. It has no memory, no AM-to-PM conversion (the coefficients are real) and no mismatch between units.
