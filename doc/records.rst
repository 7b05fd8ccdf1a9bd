Long records
============

These records run on the Verilog-A model (model/davrin_tia.va), not on the transistors. Its parameters are the ones that the model bench fitted at tt (27 C) from block runs of the transistors with the core extracted and res_xhigh_po's temperature coefficient restored. ``make records`` ran ``signoff sim signoff/davrin.toml model --corner tt`` and then ``python3 scripts/records.py build/signoff/davrin.sim.model/spec/model/tt/model_card.spice``, which wrote this file and the two plots.

The model's noise sources act only in .noise, because ngspice devices are silent in a transient. The noise record therefore drives ``iin`` with a seeded current (numpy, seed 20261) whose spectrum is the model's own input-referred .noise behind 10 pF, white and 1/f parts included, at 400 kS/s for 2 s. Its output, integrated from 100 Hz to 50 kHz, is held against the output noise that .noise gives over the same band.

The flame record is 40 nA of light with a flicker of up to 25 nA either way, 24 tones from 1 Hz to 300 Hz with amplitudes falling as 1/f and seeded phases, after 50 ms of dark. Its output is held against (Rf + Rc) times the light.

=======================================================  =============
Figure                                                   Value
=======================================================  =============
Output noise, 100 Hz to 50 kHz, from .noise              141.60 uV rms
Output noise, 100 Hz to 50 kHz, from the record          141.32 uV rms
Record against .noise                                    0.20 %
Input-referred noise, 100 Hz to 50 kHz, .noise           15.12 pA rms
Noise record, ngspice time on one thread                 98 s
Flame: dark level                                        0.3064 V
Flame: highest vout                                      0.8705 V
Flame: peak-to-peak swing                                414.8 mV
Flame: largest departure from (Rf + Rc) times the light  0.092 mV
Flame record, ngspice time on one thread                 2 s
=======================================================  =============

.. image:: records_noise.png

.. image:: records_flame.png

The model card used::

    .model davrin davrin_tia_model vref=0.306275 a0=2.45714e+08 f1=0.0617997 f0=2.49683e+07 q=0.77386 fz=1.37497e+07 rf=9.91414e+06 cw=2.17943e-13 cx=2.78796e-13 rc=48130.7 rz=97576 cc=2.35707e-11 cfb=4.69323e-13 cin=1.9021e-12 en_white=2.12894e-08 en_flicker=2.03291e-06 in_white=9.28325e-16 in_flicker=0 vref_white=8.9283e-07 vref_flicker=3.12185e-05 vref_pole=56.2341 r2=1.061e+06 ron=3000 rshunt=3000 miller=5 c2=-1
