# Trim ladder error from the steering switches

The trim DAC is two R-2R ladders whose inputs are steered by transmission gates. With 50 kOhm and 100 kOhm ladder resistors, the two trim gates differed by 1.2 mV at code 0, and the difference changed sign with `t5`.

At code 0 the p ladder has six inputs driven high and the n ladder one, and the on-resistance of the 1-fin transmission gates (several kOhm) is a visible fraction of 100 kOhm, so the two ladders were not equal.

The ladder resistors were raised four times, to 200 kOhm and 400 kOhm, which puts the switch resistance near 1% of the branch and also cuts the static current of the ladders.
