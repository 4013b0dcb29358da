# Two fault builds raced on the kit's PCell file

With the second circuit fault, sign-off built both faults' copies at once, and one Magic run
stopped while loading the kit's KLayout PCell library: the library writes a preprocessed
module to `bondpad_code_pre.py` in the temporary folder and deletes it after loading, so the
other run found it gone (a `FileNotFoundError` on that file). The fault's build
failed, which sign-off rightly counts as no catch, and CI failed on commit d390af4.

Fix: `make gds` runs Magic with `TMPDIR` set to the build's own `build/tmp`, so each copy of
the project has its own temporary folder and the library's fixed name no longer collides.
