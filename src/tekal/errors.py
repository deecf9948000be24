# Tekal errors


class TekalError(Exception):
    """An error with a message meant for the user, ending the command with exit 2."""
