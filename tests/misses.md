# Listed misses

A test case that fails for a known reason stays in the suite as a strict xfail and is listed here with its reason until it passes.

| Test | Reason |
|---|---|
| `tests/test_latch_sizing.py::test_regeneration_tau_agrees_with_a_hand_value` | With the latch resized for its race-free output stage (commit 58b750a), the drawn sizes read 77.7 ps against a hand tau of 87.7 ps, but halving both cross-coupled pairs moves the simulated tau only to 84.2 ps (1.08 times), where the hand model, C_node / (gm_n + gm_p) of the pair alone, gives 135.8 ps (1.55 times), so the test's 1.1 times falls short. The hand model leaves out the 4 um input pair and the 8 um tail, which stay in series with the NMOS pair; whether they account for the difference was not studied. |
