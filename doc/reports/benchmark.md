# Ring study benchmark

Each row is one run of `scripts/benchmark_ring_study.py`, which runs `pinmargin ring study` from an empty cache.

| date | commit | cores | workers | ngspice runs | CPU-seconds | wall seconds | CPU-seconds a run |
|---|---|---|---|---|---|---|---|
| 2026-12-19 21:55 UTC | a0725f38174b | 8 | 8 | 499 | 2947 | 482 | 5.91 |
