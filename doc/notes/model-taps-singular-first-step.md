# Tap deck stopped on a resolved singular matrix

After the `dfe_sel` outputs grew to 10 and 5 fins, the stand-in driver of `d` in the model's tap deck grew with them, and the deck's first operating point at tt began with "singular matrix: check node vbc". Dynamic gmin stepping completed right after it and every transient of the deck ran, but the characterisation stopped on the warning alone, so the lane and model benches at tt found no codes (records of commit 1cab9e2, exit 1 after about 160 CPU s).

The warning comes from the first Newton step at `vbc`, which in this deck reaches only gates. The characterisation now fails a deck on a singular matrix only when no completed gmin stepping follows it before the deck's results, the rule that the summer and dfe benches already apply.
