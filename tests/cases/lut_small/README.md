# Small table set

A table set of tt 27 C on the grid in grid.toml, read by the lookup tests. It was written with

    also-sized lut --grid tests/cases/lut_small/grid.toml --corners tt --temps 27 --out tests/cases/lut_small -j 1

and the run folder it leaves was deleted. Rebuild it the same way after a change of the table format.
