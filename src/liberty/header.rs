// Liberty header
