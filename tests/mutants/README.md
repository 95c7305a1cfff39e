# Mutants that survived the unit tests

Each `<id>-<name>.patch` is a deliberate test bug: one changed line in a copy of
the source tree. M1 to M9 come from the review's mutation draw (issue 5,
section 3); M10 to M15 from issue 19's mutation draws over the judging code;
M16 to M23 from issue 19's second draw (seed 20261219, over sim, formats and
run); M24 to M29 were found by reading in issue 19. Its first line says so and
names the mutant; `# killed-by: <test path>` names the unit test (as
`cargo test --lib -- --exact` takes it) that must fail on it.
tests/mutants.rs applies each patch to a copy of the tree and runs that test.
