# Datasheet runs

Written by `make datasheet` (python3 -m datasheet), which also draws the datasheet's curves in doc/.
The runs simulated commit 069c127 with `signoff sim signoff/hvgen.toml`, the extracted pump and the schematics of the other blocks, at tt, slow_cold and fast_hot with no mismatch. figures.csv holds each run's figures.
