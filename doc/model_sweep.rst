Model sweep over RC and clock duty
==================================

This page covers two findings of the document Design review: the RC spread of the corners
against the loop's flat window (finding 2) and the clock duty, which moves the excess loop
delay (finding 3). It runs the real-number model (Architecture, section Loop filter) over a
grid of RC scale and clock duty and records the SNDR at -5 dBFS, the SNDR against input level
and the dynamic range at every point.

What is swept
-------------

- RC scale: 0.75, 0.8, 0.9, 1.0, 1.1, 1.2 and 1.3 times the RC of the parameter file. The
  sweep scales c1 and c2 together by the same factor. It leaves r1, rdac, r2 and every other
  parameter as they are, so the resistor ratios stay the same and only the integrators' time
  constants move. In the ideal parameter file each RC sits at 1.20 times T/c, so the sweep
  spans 0.90 to 1.56 times T/c there.
- Clock duty: 48, 50 and 52 %, the parameter ``duty``. The clock's high time is the
  excess loop delay: the comparator decides on the rising edge, and the DAC switches at the
  falling edge.

At each of the 21 points the model's free-running bench (``model/tb/ctsdm_tb_free.sv``, as
``model/run_model.py`` runs it) converts a 1 kHz sine. It runs one long record at -5 dBFS and
one shorter record at each level of the dynamic-range sweep, -80 to -3 dBFS. The SNDR is
measured in the 4 kHz band with a Hann window. The dynamic range is the model runner's figure:
the mean of SNDR minus level over the levels at or below -20 dBFS whose SNDR is at least
10 dB. A free line through those points must rise 0.7 to 1.3 dB per dB, or the point has no
dynamic range and counts as failed. A point passes when its SNDR at -5 dBFS is at least
55 dB, the limit of the specification's SNDR row. The dynamic range's 65 dB is a stretch
row, so the sweep records it and judges nothing on it.

Running it
----------

From the repository root::

   make model-sweep
   make model-sweep MODEL_PARAMS=path/to/params.txt

The target runs ``model/sweep.py`` with the ideal parameter file
``tests/cases/model_params_ideal.txt`` unless ``MODEL_PARAMS`` names another file, such as
a characterised tt file. It runs two simulations at a time (``--jobs 2``, the most that the
script allows) and leaves each point's parameter file and bit records in
``build/model_sweep/``. It then rewrites the part of this page between the generated-part
markers and the plot ``doc/model_sweep.png``. The command fails when any point misses 55 dB
or could not run or be measured, after both files are written. Continuous integration does
not run it.

Results
-------

With the ideal parameter file the model has no noise, so nothing sets a level-independent
floor. Its SNDR against input level is then not a straight line below about -30 dBFS (second
table), and the dynamic-range fit can fall outside its slope window. Such a point is recorded
as failed, not dropped.

.. model sweep start
.. model sweep end
