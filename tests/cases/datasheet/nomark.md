# Datasheet

no mark
