# Datasheet test case

A whole signoff run cut down to a few kilobytes. The bench outputs were thinned from a run of the extracted core (S-parameters to 13 frequencies, NF to 5, the start-up ramp to every twentieth point, two mismatch samples), posted again with `python3 -m aalsig.post`, and values.csv and report.json were written to agree with them. The post logs of sparams and the command logs of the model and loop benches keep only the figures that they printed in a later whole run. The configuration in signoff/ keeps the four corners and a few rows of each kind, and adds a model row with made-up values to show its view.

The tests copy this folder and a few project files into a temporary git repository, fill in the input hashes of report.json and then break one thing at a time.

The run on the drawn coils, in coils_run/, keeps six rows of a whole run of signoff/aalsig_coils.toml with its two open rows and their reasons, and signoff/aalsig_coils.toml is its configuration cut down to them. drawn/ holds three coil models written by `aalsig.coilfit.write_spice` from made-up elements, with the sizes of coils.py, which stands in for layout/coils.py. lc_ls1.spice is a model whose only elements that matter are 5 nH with 2 ohm in series and 50 fF across, so that its figures can be checked by hand.
