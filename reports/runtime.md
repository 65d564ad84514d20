# Run time

Made by `tests/runtime.sh` on 2026-12-16, 8 cores (Intel(R) Xeon(R) Processor).
Wall seconds from an empty build/; `make` includes the Liberty characterisation (one ngspice
session per corner), `make check` everything else.

| jobs | make (s) | make check (s) | suite result |
|---|---|---|---|
| -j2 on 2 cores | 157 | 987 | 135 passed, 0 failed (exit 0) |
| -j8 | 48 | 42 | 135 passed, 0 failed (exit 0) |

