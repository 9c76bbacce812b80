Datasheet plots stopped on a lone hit that the model misses
===========================================================

``make datasheet-plots`` stopped with a TypeError while writing its report lines (commit 5f45e0b).
On the clamped frame the model does not detect the 100 aC lone hit, because it lies below the
model's minimum detected charge of about 113 aC, so its delay was None and the line could not
format it. The line now prints "none" for such a hit. The plots have not been drawn again since.
