def plural(count, word, many=None):
    """COUNT and WORD, in the plural (MANY, or WORD with an s) unless COUNT is one."""
    return f"{count} {word if count == 1 else many or word + 's'}"
