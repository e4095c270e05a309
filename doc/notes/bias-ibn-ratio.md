# 2026-12-25 bias: ibn 7 % above ibp
Seen: scratch tran at tt, first cut: IBN 10.88 uA against IBP 10.15 uA (7 %), 11 % at ss_cold.
Cause: the k = 2 nmos super-Wilson's XN sat 4.6 mV above BN, and its bottom devices run at IF/IR ~ 7, where that is worth about 3 %; the input copy's XI sat 2.5 mV below X, worth about 2 % more.
Fix: input copy XMP2I, XMP3I trimmed from 20 um to 19 um. IBN/IBP 1.03 at tt, 1.07 at ss_cold, 1.02 at ss_hot, 1.01 at ff_hot (run: tran, all four corners).
