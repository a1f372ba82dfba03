"""Tie cell descriptions"""

# Output, its value and the sizes of the four devices of each tie, in um. The diode's band holds the chain's first
# and third nodes, the other band its second node and the output.
TIES = {
    "ifg_tiehi": {"output": "L_HI", "value": 1, "diode": "n",
                  "widths": {"MN0": 0.42, "MP0": 0.60, "MN1": 0.60, "MP1": 1.00}},
    "ifg_tielo": {"output": "L_LO", "value": 0, "diode": "p",
                  "widths": {"MP0": 0.60, "MN0": 0.42, "MP1": 0.60, "MN1": 0.80}},
}
