# KLayout batch scripts that fail silently

`klayout -b -r` exits 0 after `raise SystemExit("reason")` and prints nothing, so the first EXTBlock script reported success on a layout it had not changed. A RuntimeError makes KLayout print the reason and exit 1.

Fix: layout/pcell.py and layout/extblock.py raise RuntimeError, and the make targets stop on it.
