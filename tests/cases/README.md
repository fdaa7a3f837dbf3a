# Test cases

The placement records here (`record_*.json`, `garbled_record.json`) are written by `make_records.py`, from the unitcap generator's own record with one fault planted in each. The `cdac_record_*.json` files are a two-bit array record from `lacis tile cdac` and faults in the fields that only an array record has. `tests/test_cli.py` checks that the committed files are what the script writes now.
