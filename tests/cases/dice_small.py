"""A small DICE latch for the family's tests"""

from ifguard.dicecells import DiceCell, Loop, Strip

# One loop X0 to X3 in two groups, X0 written from D while G is high, the same-bit pairs kept apart by the
# spread between the groups, and a C-element of X0 and X2 on Q
SMALL = DiceCell(
    name="ifg_dice_small",
    kind="latch",
    sites=26,
    inputs=("G", "D"),
    output="Q",
    clock="G",
    data="D",
    groups=(
        Strip("group a",
              "GB | G 0.42 MNG | VSS | D 0.84 MNW0 | (WN0) | G 0.84 MNE0 | X0 | X1 0.42 MNK0 | VSS | X0 0.42 MNK3 | X3",
              "GB | G 0.64 MPG | VDD | D 1.2 MPW0 | (WP0) | GB 1.2 MPE0 | X0 | X3 0.42 MPK0 | VDD | X2 0.42 MPK3 | X3"),
        Strip("group b",
              "X2 | X3 0.42 MNK2 | VSS | X2 0.42 MNK1 | X1",
              "X2 | X1 0.42 MPK2 | VDD | X0 0.42 MPK1 | X1"),
    ),
    stage=Strip("output",
                "VSS | X0 0.8 MNQ0A | (QNA) | X2 0.8 MNQ2A | Q | X2 0.8 MNQ2B | (QNB) | X0 0.8 MNQ0B | VSS",
                "VDD | X0 1.2 MPQ0A | (QPA) | X2 1.2 MPQ2A | Q | X2 1.2 MPQ2B | (QPB) | X0 1.2 MPQ0B | VDD",
                stack_width=0.55),
    loops=(Loop("latch", ("X0", "X1", "X2", "X3"), inverted=True),),
    followers={"GB": ("G", True)},
)
