// Liberty header reader and writer: owned by the Liberty work.
