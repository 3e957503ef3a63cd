# khn_biquad — review table

One row for each finding of the design review of the architecture (R1–R10), with the test or run
that shows it closed and its result. Runs: REVIEW_RUN.

| # | Finding | Test or run | Result |
|---|---|---|---|
REVIEW_ROWS
