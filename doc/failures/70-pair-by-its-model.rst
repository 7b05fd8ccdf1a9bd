The noise bench found the pair by its model
===========================================

After the pair became a standard-Vt PMOS, the noise bench stopped with "no noise contribution in group pair", because it took the core's only low-Vt PMOS to be the pair.

Fix: benches/post.py finds the pair in the run's netlist (cells.spice) as the core's PMOS whose gates are on iin and vref, which holds for the schematic, where they are davrin_ota's ports inp and inn, and for the extracted core, where the pair is renumbered and split into fingers. tests/cases/noise_cells_*.spice hold both forms.
