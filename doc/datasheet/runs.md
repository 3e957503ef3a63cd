# Datasheet plots: the runs that made them

Written by `make datasheet` (`python3 tools/datasheet.py`). A commit marked "with local changes" had tracked files outside doc/ changed when the plot was made.

| PNG | Command | Configuration | Commit |
|---|---|---|---|
| responses.png | `signoff sim signoff/datasheet.toml response wake_wave trim --corner tt,slow,fast --samples 0 --out build/datasheet -j 2` | signoff/datasheet.toml, bench response, corners tt, slow, fast | dbd3df2 |
| wake.png | `signoff sim signoff/datasheet.toml response wake_wave trim --corner tt,slow,fast --samples 0 --out build/datasheet -j 2` | signoff/datasheet.toml, bench wake_wave, corner tt | dbd3df2 |
| trim.png | `signoff sim signoff/datasheet.toml response wake_wave trim --corner tt,slow,fast --samples 0 --out build/datasheet -j 2` | signoff/datasheet.toml, bench trim, corners tt, slow, fast | dbd3df2 |

hp5k_histogram.png was not made: no build/statistics/transistors.csv and no build/statistics/model_draws.csv (written by another part of the project).
