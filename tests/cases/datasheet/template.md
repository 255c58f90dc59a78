# Datasheet

## Performance

<!-- rows -->

End.
