import os

# numba compiles for plain x86-64, not for the host's own instruction set, as we never
# build with -march=native
os.environ.setdefault("NUMBA_CPU_NAME", "generic")
