# Mismatch table

`offsets.txt` holds the input-referred pair offset of every input pair of the lane for 16 fixed seeds. Every deck of a seed takes its values from this one table, so a block has the same offset in its own testbench, in the model's parameters and in the lane. The lane will run seed 1 (alder) at every corner once its trims come from the model. Until then it runs without mismatch.

## Format

The file is plain text. Lines that start with `#` are comments, and the first of them names the generator. The first other line is the header, `seed name` followed by the lane instance names. Each later line is one seed: its number, its name and the offset of each instance in mV.

| Column | Meaning |
|---|---|
| `seed` | Seed number, 1 to 16 |
| `name` | Seed name: alder, birch, cedar, elm, fir, hazel, larch, maple, oak, pine, rowan, spruce, teak, walnut, willow, yew |
| `xctle` `xsum` `xdt` `xiir` | Input pairs of the CTLE, the summer and both taps |
| `xse` `xso` `xsx` `xsy` | Even data, odd data, 90 degree and 270 degree edge slicers |
| `xerr` | Error slicer |

Each value is a normal draw with a 10 mV sigma. Seed n seeds a splitmix64 generator with n, and the offsets are drawn in column order by the Box-Muller transform (cosine branch), so the table is the same on every machine. The 144 values have an RMS of 9.6 mV.

To regenerate the table, run `build/meas/mismatch_table --out bench/mismatch/offsets.txt`. A new seed or instance must be added at the end of its list in `meas/lib/mismatch.cpp`, so that the values already in use stay the same. A unit test regenerates the table and compares it with the committed file.

## Using a seed in a deck

Every block with an input pair has `params: dvt=0` on its `.subckt` line. `dvt` is the input-referred offset in volts. It is set on the two devices of the pair through the BSIM-CMG instance parameter `delvtrand`, half on each with opposite signs, and a positive `dvt` raises the trip point of `in_p - in_n`. The slicer bench checks the sign at tt.

`build/meas/mismatch_params` turns one seed into `.param` lines in volts:

```
$ build/meas/mismatch_params --table bench/mismatch/offsets.txt --seed alder --instances xse,xerr
* mismatch seed 1 (alder)
.param dvt_xse=4.321000e-03
.param dvt_xerr=3.736000e-03
```

Include that output and pass `dvt={dvt_xse}` on the instance line. `--seed` takes the name or the number, `--instances` defaults to every instance, and `--prefix` changes `dvt_`. A missing seed or instance and a value that is not a number stop the tool with an error.
