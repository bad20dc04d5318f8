# make qpsk on a fresh clone

On a fresh clone with an empty HOME, `make qpsk` stopped at once with "there is no file
build/layout/tomquad_array_lvs.sp". The chain's configuration simulates the drawn and extracted array, and
nothing had built it, because only CI ran `make extracted` before the sign-off. The qpsk target now depends
on the extracted target, so the README's main command builds the layout and its extraction first.
