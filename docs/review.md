# Review table

One row for each finding of the design review of the plan (DR1-DR10) and of its second reading
(R2-1 to R2-4), with the test or run that covers it, or its pending row in `signoff/pending`.
"Covered" names what runs; a row whose part is not built yet says so.

| Finding | What was wrong in the plan | Fix taken | Covered by |
|---|---|---|---|
