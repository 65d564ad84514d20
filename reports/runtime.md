# Run time

Made by `tests/runtime.sh` on 2026-12-16, 8 cores (Intel(R) Xeon(R) Processor).
Wall seconds from an empty build/; `make check` includes nothing already built except what `make` made.

| jobs | make (s) | make check (s) | suite result |
|---|---|---|---|
| -j2 | 2 | 88 | 54 passed, 0 failed (exit 0) |
| -j8 | 1 | 32 | 54 passed, 0 failed (exit 0) |

