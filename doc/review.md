# Review table

One line for each finding of the design review of the Bulcom plan (DR1 to
DR10): the test or run that answers it, and its result. Results are from the
sign-off run named in the README's results table (schematic netlists; no
block is drawn yet) unless the line says otherwise. The second review's
cases are in doc/design_review.rst.

| finding | test or run | result |
|---|---|---|
@ROWS@
