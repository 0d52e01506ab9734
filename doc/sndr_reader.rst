SNDR reader
===========

``fit_sndr`` in ``measure/spectrum.py`` reads the SNDR of a modulator record from every degree of freedom in the band, where the Hann reader ``sndr_db`` reads it from a few FFT bins. A 256-sample record with the tone in bin 4 leaves the Hann reader only bins 6 to 8 as noise, and its reading then depends strongly on the record.

The record is first passed through a leaky double integrator, whose double pole sits at a quarter of the band edge. This turns the loop's noise, which rises as f^4 out of band, into nearly white noise, so that neither the fit nor the tapers see the large noise outside the band. A four-parameter sine fit (IEEE Std 1241, amplitude, phase, offset and frequency, iterated from the nominal frequency) is then made on the whitened record. Three more terms take up the integrator's start state and the offset. The second and third harmonics are fitted by linear least squares together with the fundamental at the fitted frequency. The residual's in-band power is estimated with DPSS tapers, shaped back by the inverse of the whitening filter and integrated exactly from DC to the band edge. The estimate is scaled up by the share of the in-band noise that the fit took out, counted for noise that is white after the whitening filter.

The SNDR is the fitted tone power over the in-band residual power plus the in-band harmonics. Each harmonic is taken out of the residual and counted by its fitted power, less the noise that the fit put into it, because a line near the band edge would otherwise reach across the edge through the tapers.

Using the reader
----------------

You pass the record as DAC levels, the tone's nominal number of cycles in the record and the band edge as a fraction of the sample rate. For the tone bench's short record this is::

    from measure import spectrum

    result = spectrum.fit_sndr(spectrum.codes_to_levels(codes), 4, 9 / 288)

The tone need not be coherent, because the fit finds its frequency within half a bin of the nominal one. The result is a dictionary:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Value
   * - ``sndr_db``
     - tone power over in-band noise and distortion, dB
   * - ``h2_dbc``
     - second harmonic from the joint fit, dBc, whether in band or not
   * - ``h3_dbc``
     - third harmonic from the joint fit, dBc, whether in band or not
   * - ``frequency``
     - fitted tone frequency, cycles per record

The reader raises ``SpectrumError`` for a record that is not one-dimensional, holds fewer than 64 samples or holds NaN or infinity, for a tone below one cycle or at or above the band edge, for a constant record, for a record without a tone near the given frequency, for a record with no residual, for a fit that leaves the tone's bin or does not converge, and when a harmonic aliases onto the tone or DC.

Settings
--------

The settings are module constants in ``measure/spectrum.py``.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Constant
     - Value
     - Meaning
   * - ``TIME_BANDWIDTH``
     - 2
     - DPSS time-bandwidth product NW, which smooths the spectrum over +-2 bins
   * - ``TAPERS``
     - 3
     - number of tapers (2NW - 1)
   * - ``WHITENING_POLE``
     - 0.25
     - double pole of the whitening filter, as a fraction of the band edge
   * - ``MIN_RECORD``
     - 64
     - shortest record accepted
   * - ``FIT_ITERATIONS``
     - 30
     - most frequency steps of the sine fit
   * - ``FIT_TOLERANCE``
     - 1e-9
     - frequency step, in radians per record, at which the fit stops
   * - ``HARMONICS``
     - 2, 3
     - harmonics fitted with the tone

At 256 samples the band holds only 8 bins, so the taper settings trade bias at the band edge against scatter. More tapers at a wider NW scatter less, but they smooth the band edge over more bins and read low on noise with its zeros near the tone.

Accuracy
--------

The figures below come from ``python3 -m pytest -q -s tests/test_spectrum.py`` at commit e0ec147. The reader was run on records made in Python, not on any circuit simulation.

Known answer
~~~~~~~~~~~~

The records hold a coherent sine of amplitude 0.5 plus white noise of sigma 0.05 from a seeded generator, shaped by (1 - z^-1)^2, whose in-band power is known in closed form. A single record of this noise holds about six in-band degrees of freedom at 256 samples, so a single reading scatters by several dB. The tests therefore check the mean noise-to-signal ratio over 400 records (seeds 0 to 399), within 0.5 dB at 256 samples and 0.3 dB at 1024 (``test_fit_shaped_noise_known_answer``). The Hann reader must miss by more at 256 samples (``test_fit_misses_shaped_noise_less_than_hann``). At 1024 samples it misses by about as little as the fit, so that case is only printed.

.. list-table::
   :header-rows: 1

   * - Record
     - Closed form
     - fit_sndr
     - sndr_db (Hann)
   * - 256 samples, tone in bin 4
     - 64.32 dB
     - 64.23 dB
     - 63.42 dB
   * - 1024 samples, tone in bin 11
     - 64.32 dB
     - 64.36 dB
     - 64.09 dB

Noise shaped by a zero pair at 5.2 MHz, where the loop places its NTF zeros, has less noise near the tone than the reader's correction for the fitted terms assumes, so the reader is low by about 1 dB at 256 samples (``test_fit_noise_with_zeros_in_band``, bounds 1.5 dB at 256 samples and 0.3 dB at 1024). The error is on the safe side.

.. list-table::
   :header-rows: 1

   * - Record
     - Closed form
     - fit_sndr
   * - 256 samples, tone in bin 4
     - 67.85 dB
     - 66.79 dB
   * - 1024 samples, tone in bin 11
     - 67.85 dB
     - 67.93 dB

A second harmonic at -60 dBc and at -50 dBc, added with either sign, reads within 1 dB (``test_fit_reads_second_harmonic``). Harmonics at -60 and -50 dBc, and the same swapped, read within 0.01 dB of each and give 49.59 dB of SNDR when both lie in band (``test_fit_keeps_harmonics_apart``).

Spread over ideal-loop records
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The records come from the discrete-time ideal loop in ``tests/ideal_loop.py``: an error-feedback modulator with the NTF (1 - z^-1)^2 and eight levels from -1 to 1, driven by a -3 dBFS sine. It is the discrete-time equivalent of the macro's loop, not an exact-in-time model of the continuous-time loop. Each of the 24 records (seeds 0 to 23) has its own start state, tone phase and a dither of 1e-4 of full scale, and the tone sits in the bin that the tone bench uses at each length (``test_fit_spread_on_ideal_loop``). The test asserts only that the spread of the fit at 256 samples is smaller than that of the Hann reader.

.. list-table::
   :header-rows: 1

   * - Samples, tone bin
     - fit_sndr min / mean / max
     - sndr_db (Hann) min / mean / max
   * - 256, bin 4
     - 59.0 / 63.5 / 70.8 dB
     - 58.0 / 63.9 / 77.6 dB
   * - 512, bin 5
     - 60.7 / 62.6 / 65.5 dB
     - 58.7 / 62.5 / 68.8 dB
   * - 1024, bin 11
     - 60.6 / 63.0 / 67.1 dB
     - 59.6 / 62.7 / 67.3 dB

The fit's spread is 11.8 dB at 256 samples against 19.6 dB for the Hann reader, 4.8 dB against 10.1 dB at 512 and 6.5 dB against 7.7 dB at 1024. Note that even the fit still scatters by several dB on a 256-sample record, because the record itself holds few in-band degrees of freedom of the shaped noise.

Harmonics on the band edge
--------------------------

A harmonic within half a bin of the band edge straddles it and counts half in ``sndr_db``. The tone bench's 256-sample record puts the second harmonic exactly on the edge (bin 8), so a second harmonic at -50 dBc there reads 53.0 dB within 0.3 dB (``test_fit_counts_half_a_harmonic_on_the_band_edge``). The Hann reader keeps five sixths of such a harmonic. ``h2_dbc`` always gives the whole harmonic. A harmonic more than half a bin past the edge is not counted.
