import os
import re

ROOT = os.path.join(os.path.dirname(__file__), "..")


def devices(path, name):
    text = open(os.path.join(ROOT, "circuits", path)).read()
    body = re.search(rf"^\.subckt {name} (.*?)^\.ends", text, re.M | re.S)
    assert body, f"{name} not in {path}"
    lines = [line.split(";")[0].split() for line in body.group(1).splitlines()]
    return [line for line in lines if line and line[0][0] in "XxCcRr"]


# pfdcp's copy of fb's output stage
def test_pfdcp_copy_matches_the_divider_stage():
    assert devices("pfdcp.sp", "pfdcp_fbout") == devices("div.sp", "div_fbout")
