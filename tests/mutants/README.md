# Mutants of the review's draw

Each `<id>-<name>.patch` is a deliberate test bug: one changed line in a copy of
the source tree, from the review's mutation draw (issue 5, section 3) or, for
M16 to M23, issue 19's second draw (seed 20261219, over sim, formats and run). Its first
line says so and names the mutant; `# killed-by: <test path>` names the unit
test (as `cargo test --lib -- --exact` takes it) that must fail on it.
tests/mutants.rs applies each patch to a copy of the tree and runs that test.
