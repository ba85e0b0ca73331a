# Liberty samples

`plain/zulu_tt_025C_1v80.lib` is the library that `make characterise` writes to `build/lib/plain/tt_025C_1v80/`, committed unchanged. Its generator is `zulu characterise` of this repository. `signoff run signoff/plain.toml` compares it with the library that CI has just built, so a change that moves its figures must commit the new file.
