# Plots

`tuning_curve.png` shows the frequency of OUT_I against VCONT for every trim code at one corner.
It has not been drawn yet for the redesigned cell and the drawn ring, so it is not in the tree; the figures of every landing code's sweep are in the README.
It is drawn by `tuning_curve.tcl` with gnuplot (Debian's package gnuplot-nox) from the table that `make sweep` writes into its run folder as `sweep_table.txt`.
The title names the corner, the netlist and the run, and the dashed lines mark the 350 and 700 MHz band edges.
A gap in a curve is a sweep point where no clock settled.

```
make sweep CORNER=tt              # every code, one ngspice run a core
make plots CORNER=tt              # redraw tuning_curve.png from that run's table
```

`CODES` limits the sweep to some codes (for example `CODES="0 8 15"`), and `JOBS` sets how many ngspice runs go at once (the default is `nproc`).
`make plots SWEEP_TABLE=FILE` draws from another table.
The generator stops with an error if a line of the table cannot be read or if the PNG would exceed 150 kB.
