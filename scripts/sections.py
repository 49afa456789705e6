"""Replace a generated section of a document: the text between its begin and end markers."""


def fill(text, key, body, writer):
    begin, end = f"<!-- {key}: begin (written by {writer}) -->", f"<!-- {key}: end -->"
    if begin not in text or end not in text:
        raise ValueError(f"the document has no {key} markers of {writer}")
    head, rest = text.split(begin, 1)
    return f"{head}{begin}\n{body}\n{end}{rest.split(end, 1)[1]}"
