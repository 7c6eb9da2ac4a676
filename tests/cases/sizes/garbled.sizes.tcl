# Case: unbalanced braces
set sizes {
    lfc_integrator {
