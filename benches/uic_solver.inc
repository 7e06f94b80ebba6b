* =============================================================================
* uic_solver.inc : KLU solver for the decks that start from uic
* =============================================================================
* A deck that includes this starts from uic and has no operating point, so it
* takes KLU, which ran 30 us of the startup deck at tt 3.5 times faster than
* SPARSE with the same currents to 6 digits (design notes 7.27). Decks with
* an operating point stay on SPARSE, where Newton is reliable (7.22).
.option klu
