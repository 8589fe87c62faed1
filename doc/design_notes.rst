.. ------------------------------------------------------------------------------
.. design_notes.rst - design failures met, with cause and fix
.. ------------------------------------------------------------------------------

======================
crux_tune design notes
======================

1 Failures and fixes
====================

Each entry below is a failure met while the first circuit was built, with its
cause and the fix that is now in the design. Figures name the run that made
them.

