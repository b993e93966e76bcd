# Faults: the logic fault's build failed in signoff's copy

**Seen.** The whole CI run of commit e193691 (`.ci/run` on a clean clone) ended SIGNOFF FAIL
with `faults: 2 of 3 items passed`: the [[fault]] logic_trim_sign reported "the fault's build
failed, which is no catch": CMake refused to build in the copy, "The current CMakeCache.txt
directory .../build/cmake/CMakeCache.txt is different than the directory
/tmp/cirun/main/build/cmake where CMakeCache.txt was created". The two circuit faults
(ring_band_bit, demux14_bit_order) were caught.

**Cause.** signoff plants a fault in a copy of the project with its build folder; the copied
build/cmake holds a CMake cache that names the original folder, and `make tools` reruns CMake
on it. A copy made in the same folder (as in a hand test of the patch before) does not show it.

**Fix.** The fault's build is `rm -rf build/cmake && make tools`: a fresh CMake folder in the
copy, relative to the copy's root, so the original build is never touched.
