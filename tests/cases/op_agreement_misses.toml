# ----------------------------------------------------------------------
# op_agreement_misses.toml  Listed misses of the table agreement test
# ----------------------------------------------------------------------
# Each [[miss]] names a point of tests/test_tables.py (kit, device, point
# index) whose ID, gm or gds misses the ngspice operating point by more than
# 5 %, with the reason. None is listed.
