# Two layout builds at once: one of them exited 1

The sign-off run builds each planted fault in its own copy of the project, side by side, and each
build draws the core with `make layout`. On the CI machine the wake_even_tap build stopped with
`make[1]: *** [Makefile:50: layout] Error 1`, so that fault counted as a build failure and not as a
catch, and sign-off failed, while the same run had passed here on an earlier clone.

Cause: on import, the kit's PCell library (sg13g2_pycell_lib) writes each device's preprocessed code
to `<temporary folder>/<device>_code_pre.py`, a name shared by every process, loads it and deletes
it. Two imports at once delete each other's files, and the later `os.remove` raises
FileNotFoundError. Six builds started together here lost one to four of themselves in each of three
rounds; two builds lose only now and then, which is why the earlier clone passed.

Fix: the layout script imports the library with Python's temporary folder set to a fresh folder of
its own, and removes that folder after the import. The drawn core is unchanged (KLayout's LayoutDiff
finds the GDS before and after the fix equal). tests/test_layout.py starts four builds at once with
a folder standing at one of the kit's fixed names in the shared temporary folder: a build that still
writes there fails on every run, and the test failed on the script before the fix.
