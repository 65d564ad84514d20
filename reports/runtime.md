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
| -j2 on 2 cores | 1642 | 2579 | 70.3 | 155.6 | 3.0 | 1.5 (ngspice_-b_char.cir) | 1.1 | 0.5 (ngspice_-b_arc.cir) | 848 passed, 0 failed (exit 0) |


This run: `tests/runtime.sh 2` on a clean clone of 69384f9 (issue 31), pinned to cores 0-1; other jobs ran on cores 4-7 meanwhile (phase-proof work of issue 32, one to four ngspice sessions). Over the 45-minute budget for `make` plus `make check` at -j2: issue 46.
