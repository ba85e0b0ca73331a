# Liberty samples

`plain/zulu_tt_025C_1v80_sample.lib` is the sample library that `make characterise` writes beside the full library in `build/lib/plain/tt_025C_1v80/`, committed unchanged. Its generator is `zulu characterise` of this repository. It holds the sample cells (sky130_fd_sc_hd__inv_2 for now) with their NLDM tables and pin data, and leaves out the ECSM waveforms, which take most of the full library's size. `signoff run signoff/plain.toml` compares it with the sample that CI has just built, so a change that moves its figures must commit the new file. Keep all committed samples under 250 KB in total.
