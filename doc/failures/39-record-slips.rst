Slips in the long records
=========================

Two slips showed in the first runs of ``make records`` on the model fitted at tt.

- The flame record's output fell from its dark level. XSPICE's filesource current output draws its current out of the node, as the photodiode does, so the record had been given the sign of a source that pushes current in. The scale is now +1.
- The noise record read 2.4 % below .noise. The file source interpolates linearly between samples, which weights the record's spectrum by sinc^2, 5 % down at 50 kHz for 400 kS/s. The generator now divides that out, and the record agrees with .noise to 0.2 %.
