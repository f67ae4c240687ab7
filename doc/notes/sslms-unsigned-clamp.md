# LMS clamp compared unsigned

The first run of `tb_eq_search` had the LMS on the DT tap alone end at weight 63 and threshold 63, where 25 and 50 were expected, and the accumulators jumped between +63 and -63 from one update to the next. The saturating add in `sslms` built its wide sum and limits with concatenations, which are unsigned in SystemVerilog, so every negative sum compared above the positive limit and was clamped to it.

The sum and limits are now sign-extended with signed size casts. The LMS then settles at weight 25 and threshold 50 on the testbench channel, and still clamps at 63 when the post-cursor exceeds the tap's reach.
