"""Sign-off steps for the generated cells."""
