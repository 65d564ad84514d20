# Run time and memory

Made by `tests/runtime.sh` on 2026-12-17, 8 cores (AMD EPYC), 23 GB.
Wall seconds from an empty build/, each run with an empty HOME; `make` includes the Liberty
characterisation (one ngspice session per corner), then `.ci/run` (the Python venv from PyPI and
`make check`) everything else; the CI block
(`tests/block.sh`: flow, merge, DRC, LVS) runs inside `make check` beside other checks, its
own time from build/reports/block.md. Memory: resident memory of the run's processes sampled
every 2 s, the peak of their sum and the largest single process (GB).

| jobs | make (s) | .ci/run (s) | both (min) | of which CI block (s) | make: peak sum | make: largest process | check: peak sum | check: largest process | suite result |
|---|---|---|---|---|---|---|---|---|---|
| -j2 on 2 cores | 816 | 1365 | 36.3 | 99.1 | 3.0 | 1.5 (ngspice_-b_char.cir) | 1.1 | 0.5 (ngspice_-b_arc.cir) | 715 passed, 0 failed (exit 0) |

