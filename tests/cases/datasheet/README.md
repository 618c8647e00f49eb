# Datasheet cases

These files are written by hand in the formats that signoff leaves in a run folder.

- `values.csv` is a well-formed `spec/values.csv`. The other tables must each make the datasheet generator stop: a value that is no number (`garbled_value.csv`), a NaN (`nan_value.csv`), a row with a field missing (`short_row.csv`), another header (`wrong_header.csv`), a header with no rows (`header_only.csv`) and an empty file (`empty.csv`).
- `run/` is a sign-off folder with the gain and noise benches at tt only. Its noise bench gives a transimpedance of exactly 40 kOhm (onoise 200 nV/rtHz over inoise 5 pA/rtHz), a row gain of 10 and a detector curvature of 5.664 A/W (n = 3.4129), so the generator must print a responsivity of 144.2 kV/W and NEPs of 0.588 and 1.76 pW/rtHz at 27 C.
- `controller/` is a folder with only the flow bench, whose command log stands in for the controller's figures where the sign-off run has no flow bench.

The tests are in `tests/test_datasheet.py`.
