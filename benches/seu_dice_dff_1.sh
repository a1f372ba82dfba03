#!/bin/sh
# Upset study bench of ifg_dice_dff_1, run by signoff run at each corner and temperature
exec "${PYTHON_EXE:-python3}" -m ifguard.upset bench
