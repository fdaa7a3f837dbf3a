#!/usr/bin/env python3
"""Writes the placement-record cases beside this script: one good record and one fault each."""

import copy
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))

from lacis.cells import cdac, pair, unitcap  # noqa: E402


def dump(record, name):
    with open(os.path.join(HERE, name), "w") as handle:
        json.dump(record, handle, indent=1, sort_keys=True)


def variant(good, name, change):
    record = copy.deepcopy(good)
    change(record)
    dump(record, name)


def main():
    good = unitcap.build_record()
    dump(good, "record_good.json")

    # one fault each
    variant(good, "record_unit_twice.json", lambda r: r["units"][1].update(col=0))
    variant(good, "record_outside.json", lambda r: r["units"][8].update(row=3))
    variant(good, "record_unknown_net.json", lambda r: r["units"][4].update(bot="BOTX"))
    variant(good, "record_nokit.json", lambda r: r.update(kit="nokit"))
    variant(good, "record_rows_text.json", lambda r: r.update(rows="3"))
    variant(good, "record_wrong_format.json", lambda r: r.update(format="lacis-placement-0"))

    # a two-bit array record and one fault each in its own fields
    small = cdac.build_record(bits=2)
    dump(small, "cdac_record_good.json")
    active = [i for i, u in enumerate(small["units"]) if u["role"] == "active"]
    variant(small, "cdac_record_bit_outside.json", lambda r: r["units"][active[0]].update(bit=2))
    variant(small, "cdac_record_wired_across.json", lambda r: r["units"][active[0]].update(top="TOPP" if r["units"][active[0]]["top"] == "TOPN" else "TOPN"))
    variant(small, "cdac_record_no_bits.json", lambda r: r.pop("bits"))
    variant(small, "cdac_record_bad_placement.json", lambda r: r.update(placement="spiral"))
    variant(small, "cdac_record_bit_negative.json", lambda r: r["units"][active[0]].update(bit=-1))
    variant(small, "cdac_record_side_q.json", lambda r: r["units"][active[0]].update(side="Q"))
    variant(small, "cdac_record_no_dummies.json", lambda r: r.pop("dummies"))
    variant(small, "cdac_record_bits_13.json", lambda r: r.update(bits=13))
    variant(small, "cdac_record_ring_count.json", lambda r: r.update(dummies=0))
    variant(small, "cdac_record_ring_unit_active.json",
            lambda r: r["units"][0].update(role="active", side="P", bit=1, top="TOPP", bot="BP1"))

    def short(r):
        unit = next(u for u in r["units"] if u.get("side") == "P" and u.get("bit") == 1)
        unit.update(bit=0, bot="BP0")
    variant(small, "cdac_record_bit_short.json", short)

    # a device record of the default pair and one fault each
    devices = pair.build_record()
    dump(devices, "devices_record_good.json")
    variant(devices, "devices_record_name_twice.json", lambda r: r["devices"][1].update(name="MA"))
    variant(devices, "devices_record_ng_zero.json", lambda r: r["devices"][0].update(ng=0))
    variant(devices, "devices_record_unknown_net.json", lambda r: r["devices"][0].update(d="DX"))
    variant(devices, "devices_record_no_devices.json", lambda r: r.update(devices=[]))
    variant(devices, "devices_record_w_text.json", lambda r: r["devices"][0].update(w="16u"))
    variant(devices, "devices_record_nokit.json", lambda r: r.update(kit="nokit"))
    variant(devices, "devices_record_model_lv.json", lambda r: r["devices"][0].update(model="sg13_lv_pmos"))
    variant(devices, "devices_record_no_gate.json", lambda r: r["devices"][0].pop("g"))
    variant(devices, "devices_record_ring_wtap.json",
            lambda r: r.update(rings=[{"kind": "wtap", "net": "VDD", "around": "pair", "spacing": 1.0}]))
    variant(devices, "devices_record_ring_tie_not_port.json",
            lambda r: r.update(rings=[{"kind": "ptap", "net": "SUB", "around": "pair", "spacing": 1.0}]))

    # cut off half way
    text = open(os.path.join(HERE, "record_good.json")).read()
    with open(os.path.join(HERE, "garbled_record.json"), "w") as handle:
        handle.write(text[: len(text) // 2])


if __name__ == "__main__":
    main()
