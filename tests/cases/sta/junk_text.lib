this is not liberty at all
