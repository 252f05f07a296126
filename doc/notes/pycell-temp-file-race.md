# Two layouts built at once broke the kit's PyCell library

While two copies of the project ran `make netlists layout` at the same time, the mixer core's layout script stopped in the kit's PyCell library with `FileNotFoundError: /tmp/bondpad_code_pre.py`. Run again alone, it built.

## Cause

When the library loads, it writes a preprocessed copy of each PyCell module under a fixed name in the temporary folder, imports it and deletes it. Two scripts that load the library at the same moment share that name, so one deletes the file that the other is about to import. `make check` can meet the same race, because the planted faults of `signoff/lna.toml` and `signoff/mixer_core.toml` each rebuild the layout in a copy of the project, and the two configurations run side by side.

## Fix

The Makefile runs each layout script with TMPDIR set to a folder of its own under `build/`, which the library takes as its temporary folder. The layouts of one tree, and those of different trees, then never share the file.
