# Listed misses

Each test case below fails for a known reason and stays in the suite as a strict xfail until it passes.

| Test | Reason |
|---|---|
