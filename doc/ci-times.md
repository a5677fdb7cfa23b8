# CI times

No whole timed `signoff run` has been made yet (R14 open). Single runs measured with
`signoff sim signoff/flash.toml BENCH --corner tt` on this machine:

| bench | corner | time | note |
|---|---|---|---|
| az_loop | tt | 1.0 s | |
| overdrive | tt | 42 s | first run; its measures failed (docs/failures.md, 6) |
