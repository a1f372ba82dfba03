#!/bin/sh
exec "${PYTHON_EXE:-python3}" -m ifguard.tiestrike bench
