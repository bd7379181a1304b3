# Plots

The datasheet's plots are drawn by `datasheet_plots.tcl` with gnuplot (Debian's package gnuplot-nox) from the run folder of a `signoff run signoff/cavot.toml`, and each names that run in its title.

| file | contents | read from |
|---|---|---|
| `model_curves.png` | frequency against VCONT for every code at each corner: the model's curves, its fit points and the whole circuit at 0.6 V | the model bench's log at each corner |
| `kvco.png` | KVCO against frequency at each landing code | the tuning bench's sweep lines |
| `trim.png` | frequency at 0.6 V of code 1000 before the search and after DONE, with the code | the search bench's log |
| `quadrature.png` | phase error of each of the 30 seeds, rising and falling edges | the quadrature bench's figures |
| `model_figures.txt` | the model's band edges, KVCO ratio and 0.6 V error at each corner's landing codes | the model and tuning benches' logs |

```
make datasheet-plots RUN=build/signoff/cavot RUN_NAME="clean-clone CI run of commit ..."
```

The generator stops with an error if a log or a figure it needs is missing, or if a PNG would exceed 150 kB.

`tuning_curve.tcl` draws the table that `make sweep` writes (`make plots CORNER=tt`) as `tuning_curve.png`, frequency against VCONT for every code at one corner.
That picture has not been drawn for the present cell and is not in the tree.
