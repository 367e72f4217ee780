// placeholder, filled by the Liberty work
