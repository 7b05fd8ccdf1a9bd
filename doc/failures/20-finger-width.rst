The first drawing had fingers up to 20 times too wide
=====================================================

The first Magic run of layout/davrin_core.tcl drew an input pair 45 um tall and a tail source 40 um tall, and Magic's full DRC on build/layout/davrin_core.gds reported 23 latch-up errors (LU.3, p-diffusion farther than 15 um from an n-tap).

Cause: the kit's MOS generator takes w as the width of one finger, while the schematic's W is the whole device. The script passed each W, or a share of it, as w.

Fix: the script divides every W by its finger count before it calls the generator. LVS then matched all 49 devices (``signoff run signoff/davrin_core.toml``, extracted layout).
