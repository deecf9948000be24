# Listed misses

A test case that fails for a known reason stays in the suite as a strict xfail and is listed here with its reason until it passes. No test is listed at this release.

| Test | Reason |
|---|---|
