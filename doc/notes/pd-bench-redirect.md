# Power-down bench lost its figure to a redirect

The first pd bench run at ff failed with "vector idd_ua is not available". Its control block picked
the larger of the two supply currents with `(a > b) * a + (a <= b) * b`. In an ngspice control
line, `>` redirects output to a file, so the expression was cut at that character.

The bench now uses the relational operators `gt` and `le`, which ngspice's control language
reads as comparisons.
