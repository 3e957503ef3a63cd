# Datasheet plots: the runs that made them

Written by `make datasheet` (`python3 tools/datasheet.py`). A commit marked "with local changes" had tracked files outside doc/ changed when the plot was made.

| PNG | Command | Configuration | Commit |
|---|---|---|---|
| responses.png | `signoff sim signoff/datasheet.toml response wake_wave trim --corner tt,slow,fast --samples 0 --out build/datasheet -j 2` | signoff/datasheet.toml, bench response, corners tt, slow, fast | ea86552 |
| wake.png | `signoff sim signoff/datasheet.toml response wake_wave trim --corner tt,slow,fast --samples 0 --out build/datasheet -j 2` | signoff/datasheet.toml, bench wake_wave, corner tt | ea86552 |
| trim.png | `signoff sim signoff/datasheet.toml response wake_wave trim --corner tt,slow,fast --samples 0 --out build/datasheet -j 2` | signoff/datasheet.toml, bench trim, corners tt, slow, fast | ea86552 |
| hp5k_histogram.png | `python3 tools/datasheet.py` | build/statistics/transistors.csv and build/statistics/model_draws.csv | ea86552 |
