# Test cases

The placement records here (`record_*.json`, `garbled_record.json`) are written by `make_records.py`, from the unitcap generator's own record with one fault planted in each. The `cdac_record_*.json` files are a two-bit array record from `lacis tile cdac` and faults in the fields that only an array record has, and the `devices_record_*.json` files are the default pair's device record and faults in it, two of them in the list of guard rings that a ring cell records. `tests/test_cli.py` checks that the committed files are what the script writes now.

The layouts for our own checks are not committed, because they are GDS. `make_ring_cases.py FOLDER` and `make_rule_cases.py FOLDER` write them, and `tests/test_check_ring.py` and `tests/test_check_rules.py` call them into a temporary folder on every run: closed, gapped and cut guard rings for `lacis check ring`, and layouts just inside and just past each LU.b and wide-metal spacing number for `lacis check rules`. Garbled files are written by the tests themselves.

`triode_fit.sp` is the deck behind the square-law hand calculation of the switch's on-resistance in `tests/test_prim_benches.py`, filled in by the test with the default switch's device sizes. `switch_sweep.sp` sweeps the switch's two kit devices on their own over the input range, for the second simulation of its worst on-resistance.
