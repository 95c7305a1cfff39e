# Mutants that survived the unit tests

Each `<id>-<name>.patch` is a deliberate test bug: one changed line in a copy of
the source tree (M31: three arguments of one function, on three lines; M33: one
line and a comment line above it). M1 to
M9 come from the review's mutation draw (issue 5, section 3); M10 to M15 from
issue 19's mutation draws over the judging code; M16 to M23 from issue 19's
second draw (seed 20261219, over sim, formats and run); M24 to M29 were found
by reading in issue 19; M30 and M31 are issue 27's case c-timed-path-library
on the refactored code (M30: the timed_path gate rows made from the kit
Liberty's comparisons; M31: the step check comparing the rule-step runs,
capacitances and direct runs with themselves); M32 is issue 27's list of
libraries the spine is timed with (Eclat's name paired with the kit's
Liberty); M33 is issue 35's case c-known-miss-tolerance (`FIGURE_TOLERANCE`
widened from 0.00025 to 0.004; the case's own lines kept below the header).
M17, M21 and M23 were written again, the same change each, where issues 34
and 36 changed the lines around them (the data edges and tunings of the
direct runs placed clear of ngspice's time points; the step rule's check
returning the step it kept).
Its first line says so and
names the mutant; `# killed-by: <test path>` names the unit test (as
`cargo test --lib -- --exact` takes it) that must fail on it.
tests/mutants.rs applies each patch to a copy of the tree and runs that test.
