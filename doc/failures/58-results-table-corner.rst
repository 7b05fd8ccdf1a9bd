Results table dropped the offset row
====================================

The first results table that scripts/datasheet.py wrote with rows held at fewer corners showed "not run" for the offset row in both columns, although both runs had its samples.

Cause: the table took a value's corner as the first word of its ``where``, and a sampled row's ``where`` reads ``ss_cold, 3sigma of 30 samples``, so the corner came out as ``ss_cold,`` and matched none of the row's corners.

Fix: the corner is read up to the first space or comma. The table was written again from the same runs, and the offset row shows 3.954 mV at ss_cold, extracted.
